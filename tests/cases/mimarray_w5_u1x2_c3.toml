primitive  = "mimarray"
device     = "cap_mim_m3_1"
unit_um    = 5.0
units      = [1, 2]
columns    = 3
shared_top = false
dummy_net  = "b"
