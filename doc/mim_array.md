# MIM capacitor array

The array holds the cap_mim_m3_1 units of the filter's capacitors. C and each Ch are built from
one 22.21 um square unit of about 1 pF, so that their ratio is a count. The live units sit on a
grid inside a ring of dummy units of the same size and pitch. The bottom plates are one metal3
sheet, and the top plates are joined on metal4 through via3. The test cell is prim_mim_array, built
from aucgmc/params/prim_mim_array.toml. It is one Ch: four live units in a 2 x 2 grid with twelve
dummies around them.

## Ports

| Port | Function |
|---|---|
| TOP | top plates (capm) of the live units, strapped on metal4; the hold node of Ch in the filter |
| BOT | bottom plates of every unit and both plates of every dummy, on metal3 and a metal4 frame; VREF in the filter |

In the netlist the top plate is the first terminal of every unit, as LVS expects of a MIM device.
Each unit is its own instance, with no m. The dummies are left out of the netlist, because both of
their plates are on BOT and LVS drops a shorted dummy.

## Parameters

| Parameter | prim_mim_array | Meaning |
|---|---|---|
| side_um | 22.21 | side of a unit's top plate, in um |
| units | 4 | live units |
| rows, columns | 2, 2 | grid of the live units, inside the dummy ring |

The side must lie from 2 to 30 um, the kit's Magic limits for cap_mim_m3_1, and on the 5 nm grid.
The grid must hold the units without a whole empty row or column. Live units fill it row by row
from the bottom, and spare slots at the right end of the top row are drawn as dummies. A missing,
unknown or garbled parameter and a file that is not TOML are refused with the key or file named.

## Layout

- The bottom plates are one metal3 sheet under every unit, live or dummy. It reaches 0.85 um past
  the outer plates, where capm.3 asks 0.14 um.
- The top plates are 0.84 um apart (capm.2a), so the pitch is 23.05 um. capm.2b asks 1.2 um
  between bottom plates, and is met because the metal3 between them is the same sheet.
- Every plate is contacted by mimcc along a cross of 1 um metal4 through its centre. The contact
  stays 0.08 um inside the plate edge, which is capm.4 less via3.4 on Magic's contact region.
  Straps on the same lines join the crosses of neighbouring live units, so TOP is a metal4 grid at
  the unit pitch.
- The dummies carry the same cross, strapped to their dummy neighbours and to a metal4 frame on a
  row of via3 round the edge of the sheet, 0.5 um from the outer plates (capm.5 asks 0.14 um).
- Metal4 of TOP keeps 0.99 um from metal4 of BOT, past the 0.4 um of met4.5b.

Each dummy's top plate is tied to its own bottom plate, which is the bottom-plate net, since one
sheet carries every bottom plate. A dummy then holds no charge and leaves no metal floating. Every
live unit has a plate of the same size on each side, so its edges see what an inner unit's edges
see, and the fringe from TOP to a dummy lands on BOT, where it adds to C instead of loading the
hold node with a third net.

The plates are contacted along a cross rather than over their whole area, as the kit's own
generator does, because Magic counts metal4 over a plate as coupling to the metal3 under it. In
silicon the plate itself lies between the two, on TOP's potential. A first form of this cell that
contacted every plate over its whole area was extracted with `signoff extract` and gave 0.191 pF
from TOP to BOT beyond the four units, 4.8 % of C. With the cross the same figure is 38.8 fF,
1.0 % of C.

The array has no guard ring. It holds no diffusion, so nothing in it needs a tap, and the top
plate is shielded from the substrate by the sheet under it. The extracted netlist ties the cell's
substrate to ground, which is where the filter's substrate (VSS) sits, so the bench reads each
plate's parasitic as the part of its current that the other plate does not take.

The cell measures 93.06 x 93.06 um in the build report (build/reports/prim_mim_array.size), and
signoff gives its area as 8660.2 um2. The four live plates take 1973 um2 of it, so the dummy ring
more than quadruples the area of a 4 pF array. The same unit and ring give 22,573 um2 for C as
twenty units in a 5 x 4 grid. With two Ch that is about 39,900 um2 of MIM, against the 30,000 um2
that the plan ("Gm-C current-sense filter and its layout primitives", section "Budgets", "Area")
gives to C and two Ch with their dummy rings.

## Bench

The bench holds two copies of the cell, both plates at 1.35 V DC. In one, TOP is driven with 1 V
AC at 1 MHz and BOT is held; in the other BOT is driven and TOP held. A held source carries j w C
of the capacitance between its plate and the driven one, and the driven source carries that plus
the driven plate's parasitic to the substrate. The extraction carries capacitance only, so one
frequency serves.

| Figure | Meaning |
|---|---|
| c_pf | TOP to BOT, from the current of BOT with TOP driven, in pF |
| c_reverse_pf | TOP to BOT, from the current of TOP with BOT driven, in pF |
| ctop_sub_ff | TOP to the substrate, in fF |
| cbot_sub_ff | BOT to the substrate, in fF |

On the schematic both parasitics read zero, since the model card has no substrate term. Signoff
judges the extracted netlist, which is where they come from.

## Rows

The hand value of C is 4 Ca (22.21 um + dw)^2 from the model card at the corner's cap model
(segments.mim_capacitance): 3.9998 pF nominal, 4.4977 pF high (ss_cold) and 3.5296 pF low
(ff_hot). The bandwidth span (plan, section "Budgets", "Bandwidth span") keeps about 15 % of margin
on R * C, and the rows mim_array_c_tt, mim_array_c_ss_cold and mim_array_c_ff_hot let the array's
wiring add a fifth of that, 3 %, to the corner's own hand value. Each row holds one corner for that
reason.

TOP is the hold node of a unit. The aux loop's crossover, gma / (2 pi (Ch + Cpar)), and the S1
injection term of the offset budget were figured on Ch, so mim_array_ctop_sub lets the top plate
add 1 % of Ch, 40 fF, to the substrate.

BOT goes to VREF, which the filter drives from below 1 kOhm, so the bottom plate's parasitic only
loads that source. mim_array_cbot_sub holds it below 10 % of C, 0.4 pF, which keeps that pole near
400 MHz, far above the 50 ns steps of the hand-over. Its lower limit of 5 fF catches a substrate
lost from the extracted netlist. By hand the sheet gives 107 fF of area capacitance (8660 um2 at
Magic's 12.37 aF/um2 for metal3) and 15 fF at its edge (372 um at 40.99 aF/um), 122 fF in all.

All five rows were written before their first run.

## Results

From `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml mim_array` on the
extracted netlist of the commit that drew the array.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| C by hand (pF) | 3.9998 | 4.4977 | 3.5296 |
| c_pf | 4.0386 | 4.5366 | 3.5684 |
| c_pf over the hand value | +0.97 % | +0.86 % | +1.10 % |
| c_reverse_pf | 4.0386 | 4.5366 | 3.5684 |
| ctop_sub_ff | 5.1426 | 5.1426 | 5.1426 |
| cbot_sub_ff | 156.96 | 156.96 | 156.96 |

Every row is met. C sits 38.8 fF above the units at every corner, which is the wiring between TOP
and BOT in the extracted netlist. The parasitics do not follow the corner, because the extraction
has one set of coefficients. ctop_sub_ff is about 1.3 fF a live unit, which Magic gives the metal4
crosses and straps of TOP. The bottom plate reads 35 fF above the hand figure for the sheet, which
leaves out the fringe of BOT's metal4 frame and crosses. That difference was not broken down
further.

`signoff sim signoff/prims.toml mim_array --schematic` gives the hand values of C to five digits
and zero for both parasitics, so mim_array_cbot_sub is missed on the schematic by its lower limit,
as intended.

The unit tests compare c_pf at tt on the schematic with segments.mim_capacitance within 0.01 %,
read two stand-ins with 200 fF and 30 fF on the plates in both orders, and trace the metal4 of the
drawn cell from each plate to the TOP or BOT label for four grids, spare slots included.
