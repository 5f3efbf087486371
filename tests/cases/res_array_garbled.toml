name = "prim_res_array"
width_um = 0.69
length_um = 17.415 um
spacing_um = 0.48
segments = 29
