# the OTA's nfet cascoded sinks, 1:1:1 at 10 uA a unit, the cascode headroom bench's nfet cell
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 13.0
l_um = 2.5
ratios = [1, 1, 1]
fingers = 16
dummies = 1
cascode_w_um = 11.0
cascode_l_um = 2.0
bias = "device"
bias_w_um = 6.0
bias_l_um = 1.0
bias_fingers = 2
