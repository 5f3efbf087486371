# NMOS mirror bank

The bank is the sink bank of a transconductor unit. It mirrors the reference current into the
output with the gain code g:

    K(g) = I(OUT) / I(REF) = (72 + g) / 36

The reference side and the output side are one common-centroid array of nfet_g5v0d10v5 cells in
one guard ring, and every group of cells that a code bit switches has its own thin cascode. The
cascode is also the switch, so its gate goes to the cascode bias when the bit is set and to VSS
when it is clear. The test cell is prim_bank_n, built from aucgmc/params/prim_bank_n.toml.

## Ports

| Port | Function |
|---|---|
| G | gate line of every cell |
| REF | drain of the reference cascode |
| OUT | drains of the eight output cascodes |
| CASREF, CASBASE | gates of the reference and base cascodes, always at the cascode bias |
| CAS6 to CAS0 | gates of the bit cascodes |
| VSS | sources, substrate and guard ring |

## Weight table

A unit cell carries 4 LSB. It holds two legs that share a drain, and each leg is two 1.0 x 20 um
fingers in series.

| Group | Cells | LSB | Cascode W (um) |
|---|---|---|---|
| reference | 9 | 36 | 1.0 |
| base | 18 | 72 | 2.0 |
| bit 6 | 16 | 64 | 1.78 |
| bit 5 | 8 | 32 | 0.89 |
| bit 4 | 4 | 16 | 0.445 |
| bit 3 | 2 | 8 | 0.42 |
| bit 2 | 1 | 4 | 0.42 |
| bit 1 | one leg (half width) | 2 | 0.42 |
| bit 0 | one leg of 0.5 um fingers (quarter width) | 1 | 0.42 |

The other leg of the bit 1 and bit 0 slots is an off dummy with its gate at VSS, so every slot has
the same outline. Each cascode is 1 um long, and its width follows its group current from the
reference cascode's 1.0 um, so that every cell sees the same drain voltage. Cascodes below 0.42 um
are held at that width, which raises the drain voltage of bits 3 to 0 a little.

## Sizes

The row that sets the cell size is our own Monte Carlo row on K(64), at most 0.5 % sigma over mean.
That is the random share that the gain budget leaves for one sink bank. The kit models mismatch as
a threshold shift of about 8.2 mV um / sqrt(W L) per device. At 89 nA per cell, which is Ib of
0.8 uA over 9 cells, the cells run in moderate inversion, so gm/Id is 14 to 18 /V. For a fixed
gate area a long, narrow finger gives the lowest spread, because gm/Id falls with length. The
models stop at L = 20.2 um, so we reach an effective length of 40 um with two 20 um fingers in
series.

| Cell finger | K(64) sigma/mean, 30 samples | Live gate area |
|---|---|---|
| 2.0 x 20 um, single | 0.437 % | 4700 um2 |
| 1.0 x 20 um, two in series | 0.337 % | 4700 um2 |

Both lines come from `python studies/bank_sizing.py W L STACK` on the schematic at tt (seeds 1 to
30). The series pair was chosen. It meets the row with margin for the spread of a 30-sample
estimate, which is about 13 % of the value.

The price is the gate line. The plan counted on at least 1.8 pF, while this bank loads it with
10.8 pF on the schematic and 12.0 pF after extraction, at tt with every bit on
(`python studies/bank_gate_line.py NETLIST`, on build/spice/prim_bank_n.spice and on the extracted
build/signoff/prims/netlists/prim_bank_n.spice). The source follower M4 that drives this line must
be sized for it in the unit design, where the loop pole, the hand-over settling and the supply row
all depend on it.

The output node stays small. The eight output cascodes share four drain strips, and the extracted
wiring on OUT is 3.9 fF (`python studies/node_capacitance.py build/signoff/prims/netlists/prim_bank_n.spice OUT`),
so with the drain junctions of four strips the bank adds a few femtofarads of the 0.1 pF that a
unit output may carry. The same reading gives 1.04 pF of wiring on the gate line.

## Layout

The array holds 30 rows of two cell slots. Slots are filled in point-symmetric pairs about the
array centre, and the four groups with an odd count (reference, bit 2, bit 1 and bit 0) take the
four slots next to the centre. Every group's centroid is therefore at the centre, and the four odd
ones lie half a slot pitch off it on each axis. A dummy finger closes every row end, and a dummy
row lies above and below the array. Every dummy is gated off, so the gate line carries only the
live cells. The row-end dummies are 2 um long, which gives the outer cells the same poly and
diffusion edge nearby at a tenth of the area of a full finger.

Rows come in mirrored pairs that share one poly strap between their diffusions, and a p+ tap stripe
lies under every pair. The stripes join the guard ring, so that no diffusion lies more than 15 um
from a tap (LU.2). Metal1 tracks run over each row's diffusion, one for VSS and one for each drain
group in the row. The group tracks end on metal2 buses at the right of the array, which carry the
drain nodes up to the cascode row. The gate line is a metal2 bus at the left that takes every
strap.

The bank measures 175.0 x 85.8 um in the build report (build/reports/prim_bank_n.size), and signoff
gives its area as 15122 um2. The live gate area is less than a third of that, because every row
carries its strap share, its tracks and the contacts of its off dummies.

## Results

From `signoff run signoff/prims.toml`, on the extracted netlist, with the reference at
0.8 uA x (VDD - 0.9 V) / 2.4 V, the cascode bias at 1.45 V and OUT at 1.35 V.

| Figure | Hand value | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| K(0) | 2 | 2.0003 | 2.0008 | 2.0002 |
| K(1) | 2.0278 | 2.031 | 2.0289 | 2.0326 |
| K(2) | 2.0556 | 2.056 | 2.0565 | 2.0559 |
| K(64) | 3.7778 | 3.7782 | 3.7792 | 3.7778 |
| K(127) | 5.5278 | 5.5325 | 5.5310 | 5.5335 |

K(1) and K(2) are printed by `signoff sim signoff/prims.toml bank` to five digits. From them bit 0
reads 11 % high at tt, 1 % at ss_cold and 17 % at ff_hot, while bit 1 is within 0.3 %.

The Monte Carlo row reads 0.337 % sigma over mean at tt over 30 samples. The draw follows the
order of the devices in the extracted netlist. At commit 32e85e4, whose array held the same cells
in single rows, the same row read 0.361 %, which is the spread to expect of a 30-sample estimate. K(127) sits about 0.1 %
high. Bits 4 to 0 carry that error. Their cascodes are held at the smallest width, and bit 0 uses
0.5 um fingers, which fall in another width bin of the model. Bit 0 is off by at most a sixth of an
LSB, which moves the gain step at a carry by the same amount. The unit tests compare the bench with the hand values at tt on the schematic, within
0.5 %.

## Crossings

The bench was also run once outside CI at the supply ends that the corners leave out, on the
extracted netlist (`signoff sim signoff/prims.toml bank --corner ff_hot --at vdd=2.7`, and
`--corner ss_cold --at vdd=4.2`). The bank has no passives, so the passive crossing does not apply.

| Crossing | K(0) | K(64) | K(127) | K(64) sigma/mean, 30 samples |
|---|---|---|---|---|
| ff, 125 C, 2.7 V | 2.0006 | 3.7782 | 5.5335 | 0.307 % |
| ss, -40 C, 4.2 V | 2.0019 | 3.7811 | 5.5344 | 0.358 % |

Both meet the rows of the three sign-off corners.
