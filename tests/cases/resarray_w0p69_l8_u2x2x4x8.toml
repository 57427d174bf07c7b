# a 1:1:2:4 array, as a string DAC would use, two units to the step
primitive = "resarray"
device = "res_xhigh_po"
w_um = 0.69
l_um = 8.0
units = [2, 2, 4, 8]
dummies = 1
