# two rows of three outputs, four dummies at each row end on their own net
primitive = "resarray"
device = "res_xhigh_po"
w_um = 2.85
l_um = 1.0
units = [2, 6, 4]
rows = 2
dummies = 4
dummy_net = "sub_dummy"
