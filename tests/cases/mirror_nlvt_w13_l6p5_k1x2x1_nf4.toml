# the OTA's nfet current sources: reference fed from the pfet cell, tail (2 units) and one unit
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 13.0
l_um = 6.5
ratios = [1, 2, 1]
fingers = 4
dummies = 1
