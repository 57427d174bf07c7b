# the native device's longest bin, 0.42 x 0.8 um, 4 + 4 fingers
primitive = "diffpair"
device = "nfet_03v3_nvt"
w_um = 0.42
l_um = 0.8
fingers = 4
dummies = 1
