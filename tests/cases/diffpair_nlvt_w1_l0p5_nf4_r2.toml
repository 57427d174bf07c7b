# cross-quad of two-gate units: AABB over BBAA
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 4
dummies = 1
rows = 2
