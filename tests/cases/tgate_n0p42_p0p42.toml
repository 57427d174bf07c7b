# the least switch: two fingers of 0.42 um a side, one-finger dummies
primitive = "tgate"
n_w_um    = 0.42
n_l_um    = 0.15
n_fingers = 2
p_w_um    = 0.42
p_l_um    = 0.35
p_fingers = 2
