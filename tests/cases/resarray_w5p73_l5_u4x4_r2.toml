# two rows, point-symmetric: two units of each output in each row
primitive = "resarray"
device = "res_xhigh_po"
w_um = 5.73
l_um = 5.0
units = [4, 4]
rows = 2
dummies = 1
