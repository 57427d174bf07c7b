primitive  = "mimarray"
device     = "cap_mim_m3_1"
unit_um    = 4.6
units      = [4, 4]
columns    = 4
shared_top = false
dummy_net  = "b"
