# half a unit (two in parallel) beside two in series, two dummies at each end
primitive = "resarray"
device = "res_xhigh_po"
w_um = 0.35
l_um = 20.0
units = ["1/2", 2]
dummies = 2
