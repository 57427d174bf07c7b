# the native nfet: the ring under hvi with difftap.15b to the core, two contact rows
primitive = "guardring"
kind = "ptap"
device = "nfet_03v3_nvt"
w_um = 1.0
l_um = 0.5
fingers = 2
contact_rows = 2
