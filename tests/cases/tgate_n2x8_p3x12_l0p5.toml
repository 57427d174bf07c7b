# many fingers and a longer pfet
primitive = "tgate"
n_w_um    = 2.0
n_l_um    = 0.15
n_fingers = 8
p_w_um    = 3.0
p_l_um    = 0.5
p_fingers = 12
