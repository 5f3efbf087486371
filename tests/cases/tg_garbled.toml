name = "prim_tg"
fingers = 2
nfet_width_um = 5.0 um
pfet_width_um = 6.0
length_um = 0.5
