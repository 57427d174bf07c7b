# 8 + 8 fingers of 5 um: a wide input pair
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 5.0
l_um = 1.0
fingers = 8
dummies = 1
