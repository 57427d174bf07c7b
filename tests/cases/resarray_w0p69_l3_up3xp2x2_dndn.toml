# a third and a half of a unit (units in parallel) beside two in series
primitive = "resarray"
device = "res_xhigh_po"
w_um = 0.69
l_um = 3.0
units = ["1/3", "1/2", 2]
dummies = 1
dummy_net = "dn"
