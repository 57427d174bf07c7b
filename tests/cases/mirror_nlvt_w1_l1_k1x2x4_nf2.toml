# binary-weighted outputs about one centre
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 1.0
ratios = [1, 2, 4]
fingers = 2
dummies = 2
