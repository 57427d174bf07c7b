# the native device's smallest bin, 0.42 x 0.5 um
primitive = "diffpair"
device = "nfet_03v3_nvt"
w_um = 0.42
l_um = 0.5
fingers = 2
dummies = 1
