# a wide pfet pair: 8 + 8 fingers of 5 um, two dummies per end
primitive = "diffpair"
device = "pfet_01v8_lvt"
w_um = 5.0
l_um = 1.0
fingers = 8
dummies = 2
