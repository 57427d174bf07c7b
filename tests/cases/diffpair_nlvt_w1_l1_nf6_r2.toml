# cross-quad of one-gate fingers: ABBAAB over BAABBA
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 1.0
fingers = 6
dummies = 1
rows = 2
