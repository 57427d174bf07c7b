# the deep n-well kind with rings 1.0 um wide, wider than their two contact rows need
primitive = "guardring"
kind = "dnw"
device = "nfet_01v8_lvt"
w_um = 2.0
l_um = 0.5
fingers = 4
contact_rows = 2
ring_w_um = 1.0
