# the OTA's common-mode sensing pair: two outputs of 500 kohm, eight units each
primitive = "resarray"
device = "res_xhigh_po"
w_um = 1.41
l_um = 42.4
units = [8, 8]
dummies = 1
