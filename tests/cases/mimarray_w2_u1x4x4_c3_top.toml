primitive  = "mimarray"
device     = "cap_mim_m3_1"
unit_um    = 2.0
units      = [1, 4, 4]
columns    = 3
shared_top = true
dummy_net  = "b"
