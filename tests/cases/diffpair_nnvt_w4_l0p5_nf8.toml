# the native 4 x 0.5 um bin, 8 + 8 fingers
primitive = "diffpair"
device = "nfet_03v3_nvt"
w_um = 4.0
l_um = 0.5
fingers = 8
dummies = 1
