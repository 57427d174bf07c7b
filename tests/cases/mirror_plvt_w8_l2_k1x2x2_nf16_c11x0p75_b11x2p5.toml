# release 1's hand-sized pfet cascoded folding sources, 1:2:2 at 10 uA a unit, which the cascode headroom bench measured before the OTA's sizing
primitive = "mirror"
device = "pfet_01v8_lvt"
w_um = 8.0
l_um = 2.0
ratios = [1, 2, 2]
fingers = 16
dummies = 1
cascode_w_um = 11.0
cascode_l_um = 0.75
bias = "device"
bias_w_um = 11.0
bias_l_um = 2.5
bias_fingers = 16
