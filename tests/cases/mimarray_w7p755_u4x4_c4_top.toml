primitive  = "mimarray"
device     = "cap_mim_m3_1"
unit_um    = 7.755
units      = [4, 4]
columns    = 4
shared_top = true
dummy_net  = "b"
