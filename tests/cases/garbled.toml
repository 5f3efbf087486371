name = "prim_bank_n"
finger_width_um = 1.0
length_um = 20.0 um
stack = 2
