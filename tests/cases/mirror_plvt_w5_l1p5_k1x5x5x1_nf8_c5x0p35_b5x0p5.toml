# the OTA's folding-source cell as sized by blocks/ota/size.py, 1:5:5:1 at 10 uA a unit, the cascode headroom bench's pfet cell
primitive = "mirror"
device = "pfet_01v8_lvt"
w_um = 5.0
l_um = 1.5
ratios = [1, 5, 5, 1]
fingers = 8
dummies = 1
cascode_w_um = 5.0
cascode_l_um = 0.35
bias = "device"
bias_w_um = 5.0
bias_l_um = 0.5
bias_fingers = 8
