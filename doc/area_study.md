# Area against one-device generators

Our arrays are drawn by the library's own primitives, and the plan keeps Magic's device generators
out of the library ("Gm-C current-sense filter and its layout primitives", section Layout
primitives). This study measures what that choice buys in area. The kit's generators draw the same
devices one per call, the nfets and resistors each in its own guard ring, and the cells are placed
on a plain grid at the smallest spacing that Magic's DRC accepts. The bounding box of that grid is
compared with the bounding box of our array of the same devices. Only the study calls the
generators, and the library never does.

## What was drawn

Each kind is one call of the kit's Tcl procedures through the generic gencell path. The parameters
below are merged into the generator's defaults, passed through its own check procedure, and drawn
by `magic::gencell_makecell`. Magic names a generated cell by a hash of its parameters, so N calls
with the same parameters give one cell, and that cell is placed N times. Every parameter not listed
keeps the generator's default (contacts at both poly ends and a full metal1 ring on the nfet, metal1
over the resistor heads, and both plates of the MIM cell connected).

| Kind | Generator | Parameters | Ring | Count |
|---|---|---|---|---|
| nfet_g5v0d10v5 | sky130::sky130_fd_pr__nfet_g5v0d10v5 | w 1.0, l 20, nf 1, m 1, guard 1 | p+ tap (mvpsd) | 320 |
| res_xhigh_po_0p69 | sky130::sky130_fd_pr__res_xhigh_po_0p69 | w 0.69, l 17.415, nx 1, m 1, guard 1, hv_guard 1 | p+ tap (mvpsd) | 31 |
| cap_mim_m3_1 | sky130::sky130_fd_pr__cap_mim_m3_1 | w 22.21, l 22.21, nx 1, ny 1, m 1 | none | 16 |

The nfet takes the bank's finger (1.0 x 20 um). Its count is every finger of prim_bank_n's array,
counted from the bank's netlist and from the gates of its drawn layout. The netlist holds 60 unit
cells of four fingers, which are 236 live fingers and 4 off legs in the slots of bits 1 and 0. The
layout adds 16 full fingers in the two dummy rows and 64 dummies of 2 um at the row ends, so the
count is 320, of which 84 are dummies. The generator grid draws every one of them at full size.
The bank's 10 cascodes are not counted.

The resistor takes the segment of the unit (0.69 x 17.415 um), with the generator's high-voltage
ring option, because every ring of the library is a thick-oxide tap. With the low-voltage ring the
cell would be 2.35 x 23.24 um instead of 2.89 x 23.78 um. The MIM cell takes the 1 pF unit (22.21 um
sides). The MIM generator has no guard ring option, and none is drawn.

The resistor and MIM counts come from the parameters of prim_res_array (29 live segments and one
dummy at each end) and prim_mim_array (a 2 x 2 grid of live units in a ring of 12 dummies).

## Spacing

The spacing is measured with Magic's DRC (style drc(full)) and not taken from a ring-to-ring rule.
Two generated cells are placed side by side, and the second one is moved in from 2 um apart, one
5 nm grid step at a time. The spacing used is the last one before the first DRC error. The same is
done with one cell above the other. The spacing is measured between the cell outlines, so it is
negative where they overlap. The full grid is then drawn and must pass the DRC as well.

| Kind | Cell (um) | Spacing, columns and rows (um) | Rule at one grid step closer | Grid (columns x rows) |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 22.28 x 3.58 | -0.09, -0.09 | diff/tap.3, 0.27 um between the two rings' taps | 8 x 40 |
| res_xhigh_po_0p69 | 2.89 x 23.78 | -0.39, -0.39 | diff/tap.3 | 31 x 1 |
| cap_mim_m3_1 | 24.07 x 22.61 | 1.14, 1.14 | capm.11, 1.34 um from a MIM cap to unrelated metal3 | 4 x 4 |

The nfet and resistor cells carry a p-well margin outside their rings (0.18 um and 0.33 um), so
their outlines may overlap while the rings stay 0.27 um apart. The scan starts far apart and moves
in, because the DRC result is not monotonic with spacing. Abutted MIM cells also pass side by side,
with their bottom plates merged into one metal3 sheet, while cells 0.5 um and 1.135 um apart fail.
Abutted columns would make the MIM grid 96.28 x 93.86 um (9037 um2). The grid takes the columns and
rows that hold the count exactly with the outline closest to a square.

## Results

From `python studies/area_against_one_device_generators.py` after `make views`, on the commit that
merged the resistor and MIM arrays, which also writes the table to
build/studies/area_against_one_device_generators/report.md:

| Device kind | Count | One-device-generator grid (um2) | Our array (um2) | Ours / generator |
|---|---|---|---|---|
| nfet_g5v0d10v5 | 320 | 24810.3 | 15089.8 (prim_bank_n) | 0.608 |
| res_xhigh_po_0p69 | 31 | 1852.2 | 879.9 (prim_res_array) | 0.475 |
| cap_mim_m3_1 | 16 | 9357.8 | 8660.2 (prim_mim_array) | 0.925 |

Our area is the bounding box of the drawn layers from the build report (build/reports), which is
the same kind of figure as Magic's box of the generator grid. `signoff run signoff/prims.toml` gives
prim_bank_n 15192 um2, prim_res_array 905 um2 and prim_mim_array 8660 um2, up to 3 % more than the
build reports. The generator grid's outline includes the p-well margin of its outer cells, about
0.5 % of its area. When a cell's build report is missing, the study marks its line as not run and
exits with status 1.

## What the ratio means

Our NMOS bank takes 61 % of the area of the same fingers drawn one per call, the resistor string
48 % and the MIM array 93 %. For the bank the two sides hold different things:

- The generator grid holds only the 320 fingers, each with its own source and drain contacts and
  its own closed ring. Nothing connects them, so the gate line, the drain groups, the sources and
  the rings would still need routing, which would add area.
- Our bank holds the same 320 fingers with shared diffusion between neighbours, one ring around the
  whole array with a tap stripe under every row pair, the 10 cascodes in their own row, the metal1
  tracks of every row, the metal2 drain buses and the metal2 gate line. It is a complete cell that
  passes DRC and LVS.

Most of the saving comes from the rings. A generated cell spends 79.8 um2 on a 20 um2 gate, while
our bank spends 47.2 um2 per finger with every bus and cascode included. The live gate area (236
fingers, 4720 um2) is 31 % of our bank and 19 % of the generator grid. A generator grid of the 236
live fingers alone, without dummies, would be about 18300 um2 when scaled by count, and our bank
would still be at 0.82 of it.

The resistor string saves most, because each generated segment carries its own ring, so a 0.69 um
body takes a 2.89 um wide cell, while our 31 segments sit 0.48 um apart in one ring, linked on
metal1 into the string with its taps. The MIM units have no ring on either side, so the saving is
the spacing and the plate margins: our plates sit 0.84 um apart on one metal3 sheet (capm.2a),
while the generated cells, each with a metal3 bottom plate of its own, are 24.07 x 22.61 um for a
22.21 um plate and sit 1.14 um apart (capm.11).
Our array also straps the live top plates on metal4 and ties the 12 dummies to the bottom plate.
