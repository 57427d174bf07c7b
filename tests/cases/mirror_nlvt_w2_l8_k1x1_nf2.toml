# 1:1 of two 2 x 8 um fingers a device, the plan's matching point
primitive = "mirror"
device = "nfet_01v8_lvt"
w_um = 2.0
l_um = 8.0
ratios = [1, 1]
fingers = 2
dummies = 1
