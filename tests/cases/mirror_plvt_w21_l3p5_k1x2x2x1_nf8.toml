# the OTA's pfet current sources: ibias into the reference, two folding sources and the nfet cell's unit
primitive = "mirror"
device = "pfet_01v8_lvt"
w_um = 21.0
l_um = 3.5
ratios = [1, 2, 2, 1]
fingers = 8
dummies = 1
