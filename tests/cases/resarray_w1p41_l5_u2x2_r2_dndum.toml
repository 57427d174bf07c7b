# two rows with one unit of each output in each, dummies on their own net
primitive = "resarray"
device = "res_xhigh_po"
w_um = 1.41
l_um = 5.0
units = [2, 2]
rows = 2
dummies = 1
dummy_net = "dum"
