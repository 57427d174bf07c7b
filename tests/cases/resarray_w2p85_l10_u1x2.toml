# a 1:2 pair, the single unit of output a at the centre
primitive = "resarray"
device = "res_xhigh_po"
w_um = 2.85
l_um = 10.0
units = [1, 2]
dummies = 1
