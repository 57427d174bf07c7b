# the shortest lvt cross-quad: AB over BA at L 0.15 um, each gate bar widened for its contact
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 0.42
l_um = 0.15
fingers = 2
dummies = 1
rows = 2
