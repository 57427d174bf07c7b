# two rows cascoded, a bias half at the left of cascode row 1 and the right of row 2
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 1.0
l_um = 1.0
ratios = [1, 2]
fingers = 2
dummies = 1
rows = 2
cascode_w_um = 1.0
cascode_l_um = 0.5
bias = "device"
bias_w_um = 1.0
bias_l_um = 2.0
bias_fingers = 2
