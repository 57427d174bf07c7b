# pfet 1:4 in its n-well ring
primitive = "mirror"
device = "pfet_01v8_lvt"
w_um = 2.0
l_um = 2.0
ratios = [1, 4]
fingers = 2
dummies = 1
