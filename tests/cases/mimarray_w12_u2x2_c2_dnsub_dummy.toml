primitive  = "mimarray"
device     = "cap_mim_m3_1"
unit_um    = 12.0
units      = [2, 2]
columns    = 2
shared_top = false
dummy_net  = "sub_dummy"
