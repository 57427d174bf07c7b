# odd finger counts, so the dummies are halved by width
primitive = "tgate"
n_w_um    = 1.0
n_l_um    = 0.15
n_fingers = 1
p_w_um    = 1.0
p_l_um    = 0.35
p_fingers = 3
dummy     = "width"
