# the model's least W per finger at the least L: the tightest pitch the kernel draws
primitive = "diffpair"
device = "nfet_01v8_lvt"
w_um = 0.42
l_um = 0.15
fingers = 2
dummies = 1
