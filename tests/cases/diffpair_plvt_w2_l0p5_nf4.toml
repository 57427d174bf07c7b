# a moderate pfet pair: 4 + 4 fingers of 2 um
primitive = "diffpair"
device = "pfet_01v8_lvt"
w_um = 2.0
l_um = 0.5
fingers = 4
dummies = 1
