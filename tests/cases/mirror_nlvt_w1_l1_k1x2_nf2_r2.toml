# two rows, row 2 the reverse of row 1
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 1.0
ratios = [1, 2]
fingers = 2
dummies = 1
rows = 2
