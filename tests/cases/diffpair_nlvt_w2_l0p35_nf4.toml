# 4 + 4 fingers at the pfet's shortest L, two dummies per end
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 2.0
l_um = 0.35
fingers = 4
dummies = 2
