primitive  = "mimarray"
device     = "cap_mim_m3_1"
unit_um    = 3.0
units      = [2, 2, 4, 8]
columns    = 4
shared_top = true
dummy_net  = "dum"
