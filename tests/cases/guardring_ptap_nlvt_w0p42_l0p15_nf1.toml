# the smallest core: one finger at the least W and L, its gate bar widened (licon.8a)
primitive = "guardring"
kind = "ptap"
device = "nfet_01v8_lvt"
w_um = 0.42
l_um = 0.15
fingers = 1
