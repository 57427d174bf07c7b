# the smallest pfet cross-quad: AB over BA, one finger a letter
primitive = "diffpair"
device = "pfet_01v8_lvt"
w_um = 2.0
l_um = 0.5
fingers = 2
dummies = 1
rows = 2
