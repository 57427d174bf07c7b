# a wider pfet in an n-well ring of two contact rows
primitive = "guardring"
kind = "nwell"
device = "pfet_01v8_lvt"
w_um = 2.0
l_um = 0.5
fingers = 4
contact_rows = 2
