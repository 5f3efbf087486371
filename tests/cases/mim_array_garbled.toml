name = "prim_mim_array"
side_um = 22.21 um
units = 4
rows = 2
columns = 2
