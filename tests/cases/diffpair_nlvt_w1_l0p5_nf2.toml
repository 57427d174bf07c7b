# the smallest ABBA: 2 + 2 fingers, one dummy per end
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 2
dummies = 1
