# an nfet with a body of its own: p-tap ring in a deep n-well p-well
primitive = "guardring"
kind = "dnw"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 0.5
fingers = 2
