# dummies halved by width down to the least W of 0.42 um on the nfet side
primitive = "tgate"
n_w_um    = 0.84
n_l_um    = 0.2
n_fingers = 3
p_w_um    = 2.0
p_l_um    = 0.35
p_fingers = 5
dummy     = "width"
