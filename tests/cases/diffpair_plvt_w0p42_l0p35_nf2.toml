# the pfet's least W per finger at its least L: the smallest n-well ring
primitive = "diffpair"
device = "pfet_01v8_lvt"
w_um = 0.42
l_um = 0.35
fingers = 2
dummies = 1
