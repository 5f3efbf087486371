# Rectangles are [x1, y1, x2, y2] in um. A case draws its parts in the order given.

# DEVICES
[parts.nfet]
diff = [[2.0, 3.0, 4.5, 4.0]]
poly = [[3.0, 2.6, 3.5, 4.4]]
nsdm = [[1.8, 2.8, 4.7, 4.2]]

[parts.nfet_outside]
diff = [[8.0, 3.0, 10.5, 4.0]]
poly = [[9.0, 2.6, 9.5, 4.4]]
nsdm = [[7.8, 2.8, 10.7, 4.2]]

[parts.pfet]
nwell = [[1.2, 2.2, 5.3, 4.8]]
diff = [[2.0, 3.0, 4.5, 4.0]]
poly = [[3.0, 2.6, 3.5, 4.4]]
psdm = [[1.8, 2.8, 4.7, 4.2]]

[parts.gate_without_implant]
diff = [[2.0, 3.0, 4.5, 4.0]]
poly = [[3.0, 2.6, 3.5, 4.4]]

# RINGS
[parts.ring]
tap = [[0.0, 0.0, 6.5, 0.5], [0.0, 7.0, 6.5, 7.5], [0.0, 0.5, 0.5, 7.0], [6.0, 0.5, 6.5, 7.0]]

# One contact pitch (0.34 um) cut from the top bar
[parts.ring_gap_pitch]
tap = [[0.0, 0.0, 6.5, 0.5], [0.0, 7.0, 3.0, 7.5], [3.34, 7.0, 6.5, 7.5], [0.0, 0.5, 0.5, 7.0], [6.0, 0.5, 6.5, 7.0]]

# One 5 nm grid step cut from the top bar
[parts.ring_gap_grid]
tap = [[0.0, 0.0, 6.5, 0.5], [0.0, 7.0, 3.0, 7.5], [3.005, 7.0, 6.5, 7.5], [0.0, 0.5, 0.5, 7.0], [6.0, 0.5, 6.5, 7.0]]

[parts.p_implant]
psdm = [[-0.13, -0.13, 6.63, 0.63], [-0.13, 6.87, 6.63, 7.63], [-0.13, 0.37, 0.63, 7.13], [5.87, 0.37, 6.63, 7.13]]

[parts.n_implant]
nsdm = [[-0.13, -0.13, 6.63, 0.63], [-0.13, 6.87, 6.63, 7.63], [-0.13, 0.37, 0.63, 7.13], [5.87, 0.37, 6.63, 7.13]]

[parts.ring_well]
nwell = [[-0.4, -0.4, 6.9, 0.9], [-0.4, 6.6, 6.9, 7.9], [-0.4, 0.9, 0.9, 6.6], [5.6, 0.9, 6.9, 6.6]]

[parts.well]
nwell = [[-0.4, -0.4, 6.9, 7.9]]

# CASES
[cases.nfet_in_p_ring]
parts = ["nfet", "ring", "p_implant"]

[cases.nfet_ring_deleted]
parts = ["nfet", "p_implant"]

[cases.nfet_ring_gap_pitch]
parts = ["nfet", "ring_gap_pitch", "p_implant"]

[cases.nfet_ring_gap_grid]
parts = ["nfet", "ring_gap_grid", "p_implant"]

[cases.nfet_in_n_ring]
parts = ["nfet", "ring", "n_implant", "ring_well"]

[cases.pfet_in_n_ring]
parts = ["well", "pfet", "ring", "n_implant"]

[cases.pfet_in_p_ring]
parts = ["pfet", "ring", "p_implant"]

[cases.gate_without_implant]
parts = ["gate_without_implant", "ring", "p_implant"]

[cases.inside_drawn_first]
parts = ["nfet", "nfet_outside", "ring", "p_implant"]

[cases.outside_drawn_first]
parts = ["nfet_outside", "ring", "p_implant", "nfet"]

[cases.gate_in_child_cell]
parts = ["ring", "p_implant"]
child = ["nfet"]

[cases.ring_alone]
parts = ["ring", "p_implant"]

[cases.two_top_cells]
parts = ["nfet", "ring", "p_implant"]
second_top = ["nfet_outside"]
