# 1:1 cascoded, the bias device in two halves beside the cascode row
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 2.0
l_um = 1.0
ratios = [1, 1]
fingers = 2
dummies = 1
cascode_w_um = 2.0
cascode_l_um = 0.5
bias = "device"
bias_w_um = 1.0
bias_l_um = 4.0
bias_fingers = 2
