# the n-well ring around a pfet at its least L
primitive = "guardring"
kind = "nwell"
device = "pfet_01v8_lvt"
w_um = 1.0
l_um = 0.35
fingers = 2
