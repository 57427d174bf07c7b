# the stage's switch: 4 nfet fingers of 5 um, 16 pfet fingers of 2 um
primitive = "tgate"
n_w_um    = 5.0
n_l_um    = 0.15
n_fingers = 4
p_w_um    = 2.0
p_l_um    = 0.35
p_fingers = 16
