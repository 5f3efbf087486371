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
| CASD | gate of bit 0's dump cascode, always at the cascode bias |
| DUMP | drain of bit 0's dump cascode; tied to VDD, it takes one LSB with bit 0 set and two with it clear |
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
| bit 1 | one leg | 2 | 0.42 |
| bit 0 | one leg, half of it to OUT | 1 | two chains of two 2.0 x 20 um |

The other leg of the bit 1 and bit 0 slots is an off dummy with its gate at VSS, so every slot has
the same outline and every live finger is 1.0 um wide. The cascodes of bits 6 to 1 and of the
reference and base groups are 1 um long, and their width follows the group current from the reference cascode's 1.0 um, so that every cell sees the same
drain voltage. Cascodes below 0.42 um are held at that width, which raises the drain voltage of bits
3 to 1 a little. Bit 0 is described next.

## Bit 0

Bit 0 carries one LSB, a quarter of a unit cell. Until 327f33f it was one leg of two 0.5 x 20 um
fingers in series, which the models put in another width bin than the 1.0 um fingers of every other
bit, and K(1) - K(0) read 11 %, 1 % and 17 % above 1/36 at tt, ss_cold and ff_hot. Now bit 0 is one
leg of two 1.0 x 20 um fingers, as bit 1, and two matched cascode chains share its drain: one goes
to OUT with its gates on CAS0, and one goes to DUMP with its gates on CASD at the cascode bias. Each
chain is two 2.0 x 20 um devices in series. With bit 0
set each cascode carries half the leg; with it clear the dump cascode carries all of it, so the leg
runs at the same current in both states.

The split is set by how well the two cascodes match, and its systematic error by their output
conductance, because OUT sits near 1.35 V while DUMP is at VDD. Both fall with a longer cascode. The
forms compared, from `python studies/bank_bit0.py` on the schematic (steps in LSB of 1/36; Monte
Carlo at tt, seeds 1 to 30, with the kit's mismatch models through the project's corner header):

| Bit 0 as | Step | tt | ss_cold | ff_hot | Monte Carlo mean | Monte Carlo sigma |
|---|---|---|---|---|---|---|
| two 0.5 x 20 um fingers (327f33f) | K(1) - K(0) | 1.1076 | 1.0100 | 1.1655 | 1.1116 | 0.0184 |
| | K(2) - K(1) | 0.8981 | 0.9964 | 0.8388 | 0.8920 | 0.0322 |
| four 1.0 x 20 um fingers in series | K(1) - K(0) | 0.9585 | 0.9495 | 0.9641 | 0.9612 | 0.0081 |
| | K(2) - K(1) | 1.0472 | 1.0568 | 1.0402 | 1.0425 | 0.0285 |
| split, cascodes 0.42 x 1 um | K(1) - K(0) | 0.9259 | 0.9445 | 0.9037 | 0.9064 | 0.1664 |
| | K(2) - K(1) | 1.0798 | 1.0619 | 1.1006 | 1.0972 | 0.1652 |
| split, cascodes 1 x 4 um | K(1) - K(0) | 0.9840 | 0.9875 | 0.9805 | 0.9791 | 0.0580 |
| | K(2) - K(1) | 1.0216 | 1.0189 | 1.0238 | 1.0245 | 0.0608 |
| split, cascodes 1 x 20 um | K(1) - K(0) | 0.9944 | 0.9957 | 0.9931 | 0.9944 | 0.0247 |
| | K(2) - K(1) | 1.0113 | 1.0107 | 1.0112 | 1.0093 | 0.0343 |
| split, cascodes 2 x 20 um | K(1) - K(0) | 0.9942 | 0.9957 | 0.9930 | 0.9947 | 0.0221 |
| | K(2) - K(1) | 1.0114 | 1.0107 | 1.0113 | 1.0089 | 0.0328 |
| split, two 2 x 20 um cascodes in series (drawn) | K(1) - K(0) | 0.9971 | 0.9982 | 0.9962 | 1.0003 | 0.0152 |
| | K(2) - K(1) | 1.0086 | 1.0082 | 1.0081 | 1.0034 | 0.0305 |

The four-finger stack matches well, but it reads 3.6 % to 5.1 % low at the corners, past the 2.7 %
of the stretch rows. The split with 2.0 x 20 um cascodes is within 0.7 % at every corner, and two
of them in series within 0.4 %, with a random spread below that of the half-width leg.

We first drew one cascode per side. The unit characterisation then showed the output resistance of
both banks at g = 127 13 % lower than before the split. With bit 0 set, the OUT cascode's source
is held by the dump cascode, which sees a fixed drain, so one device per side is barely cascoded.
A second device in series restores it. From `python studies/bank_output_resistance.py NETLIST` on
the schematic, with OUT moved from 1.35 V to 1.45 V:

| Corner | Ro at g = 64 (GOhm) | Ro at g = 127, one device per side (GOhm) | Ro at g = 127, two in series (GOhm) |
|---|---|---|---|
| tt | 2.118 | 1.255 | 1.361 |
| ss_cold | 2.918 | 1.667 | 1.827 |
| ff_hot | 1.200 | 0.766 | 0.819 |

The one-device column is the netlist of commit 33d2174 (`git show 33d2174:views/prim_bank_n.spice`),
and the other two are the bank of the commit that put two in series. g = 64 leaves bit 0 clear, so
it is the same in both. K(2) - K(1) carries bit 1's own error of about +0.5 %
on top of bit 0's. The cascodes lie in the cascode row, which has width to spare, so the bank grew
by 0.5 % in area. The price is the dump current, Ib / 36 to Ib / 18 (22 to 44 nA at Ib = 0.8 uA)
from VDD, and two more ports. The source bank of the unit has the same split, with DUMP at VSS.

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
30), at commit 81f6b49, with bit 0 of half width. The series pair was chosen. On the bank with the
split bit 0, `python studies/bank_sizing.py 1.0 20 2` gives K(64) sigma/mean 0.337 % over 30
samples and a live gate area of 4720 um2, with K(1) - K(0) at a mean of 1.0031 LSB and a sigma of
0.0166 LSB, and K(2) - K(1) at 1.0006 and 0.0327 LSB. This study runs the kit's tt_mm section and
draws other values than the corner header of the study above, so its means differ by a few
tenths of a percent. It meets the row with margin for the spread of a 30-sample
estimate, which is about 13 % of the value.

The price is the gate line. The plan counted on at least 1.8 pF, while this bank loads it with
10.9 pF on the schematic and 12.0 pF after extraction, at tt with every bit on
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

The cascode row holds the reference cascode and four pairs that share an OUT strip. The last pair,
bit 1 and bit 0, goes on into bit 0's dump chain: OUT, bit 0's drain strip and DUMP lie in that
order, with the two devices of each chain joined by an uncontacted strip and their gates by a poly
bridge, so that the two chains of the split are mirror images about the strip they share.

The bank measures 175.0 x 86.2 um in the build report (build/reports/prim_bank_n.size), and signoff
gives its area as 15192 um2. The live gate area is less than a third of that, because every row
carries its strap share, its tracks and the contacts of its off dummies.

## Results

From `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml bank` on the commit that
put two cascodes in series on each side of bit 0, on the extracted netlist, with the reference at
0.8 uA x (VDD - 0.9 V) / 2.4 V, the cascode bias at 1.45 V on every cascode gate that is on, DUMP at VDD and OUT at 1.35 V. K is
printed to five digits and the steps to five significant digits.

| Figure | Hand value | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| K(0) | 2 | 2.0003 | 2.0008 | 2.0002 |
| K(1) | 2.0278 | 2.0279 | 2.0285 | 2.0278 |
| K(2) | 2.0556 | 2.056 | 2.0565 | 2.0558 |
| K(64) | 3.7778 | 3.7782 | 3.7792 | 3.7778 |
| K(127) | 5.5278 | 5.5294 | 5.5307 | 5.5288 |
| K(1) - K(0) | 0.027778 | 0.027696 | 0.027727 | 0.027685 |
| K(2) - K(1) | 0.027778 | 0.028017 | 0.028006 | 0.027996 |

K(1) - K(0) is 0.2 % to 0.3 % low and K(2) - K(1) 0.8 % to 0.9 % high, so both step rows and both
stretch step rows are met. K(127) sits 0.03 % to 0.05 % high; bits 4 to 1, whose cascodes are held at the
smallest width, carry most of that.

The Monte Carlo row reads 0.370 % sigma over mean at tt over 30 samples, and the same 30 samples
give a sigma of 0.000379 (1.4 % of an LSB) on K(1) - K(0) and 0.000695 (2.5 %) on K(2) - K(1). The
draw follows the order of the devices in the extracted netlist, which the split changed. At
commit 81f6b49, with bit 0 of half width, the row read 0.337 %, and at commit 32e85e4, whose array
held the same cells in single rows, 0.361 %. That is the spread to expect of a 30-sample estimate,
about 13 % of the value. The unit tests compare K with the hand values at tt on the schematic within
0.5 %, and both steps with 1/36 within 2 %.

## PMOS bank

prim_bank_p, built from aucgmc/params/prim_bank_p.toml, is the same weight table, grid and cell
size in pfet_g5v0d10v5. It is the source bank of the unit. Its ports are those of the NMOS bank
with VDD as the rail, and a bit cascode is off with its gate at VDD. DUMP goes to VSS. The array
lies in one n-well, which reaches 0.33 um past the n+ tap ring (diff/tap.19), and the tap stripes
under every row pair are n+ as well. The off dummies' poly contacts keep 0.235 um from the p+
diffusion (licon.9 with psdm.5a) instead of the 0.19 um of the NMOS bank, and so do the cascode
gate contacts, so those rows are 45 nm taller.

Each of the two split cascodes of bit 0 is a pair of 2.0 x 20 um devices in series, as in the NMOS
bank. A single pfet cascode left bit 0 low by the output conductance of the dump half, which sees
about 1.3 V more than the OUT half. With one device per side (split_stack = 1) `signoff sim
signoff/prims.toml bank_p --schematic` gave K(1) - K(0) of 0.027060, 0.026824 and 0.027257 at tt,
ss_cold and ff_hot (2.6 %, 3.4 % and 1.9 % low), and with two 0.027410, 0.027293 and 0.027505.
Two in series are 40 um long, which the model's 20.2 um length limit does not allow in one device.

In the bench the cascode bias sits 1.75 V below VDD, near where the unit's bias cell puts VCP at
tt, and the reference current is sunk out of REF. OUT is held at 1.35 V as in the NMOS bench. The
figures below are from `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml
bank_p` on the extracted netlist of the commit that drew the PMOS bank.

| Figure | Hand value | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| K(0) | 2 | 1.9989 | 1.9982 | 1.9994 |
| K(1) | 2.0278 | 2.0263 | 2.0255 | 2.0270 |
| K(2) | 2.0556 | 2.0546 | 2.0539 | 2.0551 |
| K(64) | 3.7778 | 3.7759 | 3.7745 | 3.7768 |
| K(127) | 5.5278 | 5.5264 | 5.5248 | 5.5277 |
| K(1) - K(0) | 0.027778 | 0.027410 | 0.027293 | 0.027506 |
| K(2) - K(1) | 0.027778 | 0.028275 | 0.028401 | 0.028176 |

Every row of the bank, the stretch rows included, is met. The Monte Carlo row reads 0.342 % sigma
over mean at tt over 30 samples, with a sigma of 0.000396 on K(1) - K(0) and 0.000722 on
K(2) - K(1). K(64) sits 0.05 % to 0.09 % low. The bank measures 175.7 x 88.3 um in the build
report, and signoff gives its area as 15508 um2.

## Crossings

The bench was also run once outside CI at the supply ends that the corners leave out, on the
extracted netlist of the commit that put two cascodes in series on each side of bit 0 (`signoff sim signoff/prims.toml bank --corner ff_hot
--at vdd=2.7`, and `--corner ss_cold --at vdd=4.2`). The bank has no passives, so the passive
crossing does not apply.

| Crossing | K(0) | K(64) | K(127) | K(1) - K(0) | K(2) - K(1) | K(64) sigma/mean, 30 samples |
|---|---|---|---|---|---|---|
| ff, 125 C, 2.7 V | 2.0005 | 3.7781 | 5.5285 | 0.027733 | 0.027856 | 0.339 % |
| ss, -40 C, 4.2 V | 2.0019 | 3.7811 | 5.5342 | 0.027715 | 0.028193 | 0.387 % |

Both meet the rows of the three sign-off corners.
