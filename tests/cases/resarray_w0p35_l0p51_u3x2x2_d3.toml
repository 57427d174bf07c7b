# the shortest unit the rules allow, three outputs with one odd count at the centre, three dummies
primitive = "resarray"
device = "res_xhigh_po"
w_um = 0.35
l_um = 0.51
units = [3, 2, 2]
dummies = 3
