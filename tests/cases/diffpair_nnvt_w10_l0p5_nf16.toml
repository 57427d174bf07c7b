# a large native pair: 16 + 16 fingers of 10 x 0.5 um, two dummies per end
primitive = "diffpair"
device = "nfet_03v3_nvt"
w_um = 10.0
l_um = 0.5
fingers = 16
dummies = 2
