# the plain p-tap ring around a two-finger nfet
primitive = "guardring"
kind = "ptap"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 2
