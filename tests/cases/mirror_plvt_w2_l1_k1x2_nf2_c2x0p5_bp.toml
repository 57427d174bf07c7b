# 1:2 cascoded pfet, the cascode gates on the port cb
primitive = "mirror"
device = "pfet_01v8_lvt"
w_um = 2.0
l_um = 1.0
ratios = [1, 2]
fingers = 2
dummies = 1
cascode_w_um = 2.0
cascode_l_um = 0.5
bias = "port"
