# native cross-quad: AABBBBAA over BBAAAABB, two dummies an end
primitive = "diffpair"
device = "nfet_03v3_nvt"
w_um = 4.0
l_um = 0.5
fingers = 8
dummies = 2
rows = 2
