# Transmission gate

The transmission gate is the code switch of the bandwidth string R(b). One nfet_g5v0d10v5 and one
pfet_g5v0d10v5 lie in parallel between A and B, the nfet gated by ON and the pfet by ONB, and each
device sits in a guard ring of its own. The test cell is prim_tg, built from
aucgmc/params/prim_tg.toml.

## Ports

| Port | Function |
|---|---|
| A, B | the two ends of the switch, each joining both devices |
| ON | nfet gate, at VDD to close the gate |
| ONB | pfet gate, the complement of ON |
| VDD | n-well and its n+ ring, body of the pfet |
| VSS | p+ ring, body of the nfet |

## Sizes

| Device | Fingers | Finger W (um) | L (um) |
|---|---|---|---|
| nfet | 2 | 5.0 | 0.5 |
| pfet | 2 | 6.0 | 0.5 |

The eight R(b) gates see 0.8 to 1.9 V, and the plan ("Gm-C current-sense filter and its layout
primitives", section "Bandwidth code") allows each of them 6.5 kOhm at ss_cold. The worst point is
near 1.5 V at ss_cold, where both devices are close to threshold. The forms below were compared
with the bench's standalone form on the schematic at ss, 2.7 V and -40 C, with the sizes in the
parameter file changed.

| Form (fingers x W, nfet / pfet) | L (um) | Largest Ron, 0 V to VDD | At |
|---|---|---|---|
| 2 x 5.0 / 2 x 5.0 | 0.5 | 6507 ohm | 1.49 V |
| 2 x 5.0 / 2 x 6.0 (drawn) | 0.5 | 5808 ohm | 1.49 V |
| 2 x 6.0 / 2 x 6.0 | 0.5 | 5456 ohm | 1.50 V |
| 2 x 5.0 / 2 x 7.0 | 0.5 | 5285 ohm | 1.48 V |
| 1 x 10.0 / 1 x 12.0 | 0.5 | 6209 ohm | 1.49 V |
| 2 x 5.0 / 2 x 6.0 | 0.6 | 14016 ohm | 1.46 V |

Two 5 um fingers of each kind sit just past the limit. A wider pfet lowers the peak about twice as
much per um as a wider nfet, so the pfet takes 6 um fingers, which leaves 11 % of margin. Two
fingers that share their B strip read lower than one finger of the same total width and give a
squarer cell. The gate length stays at the minimum 0.5 um, because the peak more than doubles at
0.6 um. Leakage gives no reason to lengthen it (see the results).

Thirty runs of the bench at ss_cold on the schematic, with the kit's mismatch models through the
project's corner header (seeds 1 to 30), gave a largest Ron of 5790 ohm on average with a sigma of
272 ohm, and 6425 ohm in the worst sample. One gate can therefore reach the limit at about
2.6 sigma. The budget, however, is the sum of eight gates in series, whose random part grows only
with the square root of their number, so eight gates at 3 sigma stay below 8 x 6.5 kOhm. The row
below holds the systematic value, and it has no mismatch samples for that reason.

We drew no dummy fingers. A switch has no partner to match, and its Ron needs a margin rather
than a match, so dummies would only add area and capacitance on A and B.

## Layout

The nfet lies on the left in its p+ ring, and the pfet on the right in its n+ ring inside the
n-well, which reaches 0.33 um past that ring (diff/tap.19). The two rings stand 0.76 um apart
(diff/tap.20), which also keeps the p+ ring 0.43 um from the n-well and the nfet more than 1 um
from it. Both rings are contacted on li and metal1 along every side and labelled VSS and VDD on
metal1.

Each device is one row of the mos array with A and B strips in turn, so the two fingers share
the B strip. A poly strap under the fingers takes the gate to a contact at the row's left, and the
metal1 pad over it carries the ON or ONB label. That pad is stretched to the metal1 minimum area
(met1.6), because no wire joins it in the cell. The rows share their base, so their A and B metal1
tracks are level. A via1 on each track takes A and B to two metal2 straps that cross both rings,
and the A and B labels lie on those straps between the rings.

The cell measures 10.32 x 9.29 um in the build report (build/reports/prim_tg.size), and signoff
gives its area as 97.87 um2. The rings and their spacing take most of it.

## Netlist

The netlist comes from aucgmc/templates/tg.sp.j2 with one instance for each finger and no m. The
unit's transmission-gate template was not reused: its ports are in lower case, where the layout's
labels are in upper case, and it takes the sizes of one device pair, while this template takes the
device list of the primitive.

## Bench

The bench closes the gate (ON at VDD, ONB at 0 V), holds 10 mV across it centred on a common level,
and sweeps that level from 0 V to VDD in 10 mV steps. Ron is the 10 mV over the current through A.

| Figure | Meaning |
|---|---|
| ron_max | largest Ron over the sweep, in ohm |
| ron_max_at | level of ron_max, in V; the highest one where values tie |
| ron_window | largest Ron from 0.8 to 1.9 V, the levels the R(b) gates see |
| ron_0v8, ron_1v35, ron_1v9 | Ron at 0.8 V, at VREF (1.35 V) and at 1.9 V |
| ioff | current into B of a second, open gate (ON at 0 V, ONB at VDD) with A at VDD and B at 0 V, in A |

The largest values are taken with vecmax over the swept points, and the window reaches half a step
past each end so that a level a rounding error outside it still counts. ngspice's meas with from
and to left out the point at 1.9 V.

## Limit

The row tg_ron holds ron_max to 6.5 kOhm at every corner. At b = 0 all eight gates are closed in
series with the 14 fixed segments, and the plan's bandwidth span (section "Budgets", "Bandwidth
span") keeps about 15 % margin on fc(0) at ss_cold with 8 x 6.5 kOhm of switches. Its gain budget
("Gain at mid-scale") counts 0.6 % of R(128) for the seven gates closed at b = 128, which is
6.7 kOhm each. The gates see only 0.8 to 1.9 V, but the peak at ss_cold lies inside that window
and the sweep reads far lower at the other corners, so the whole sweep is held to the same limit
and no second row is needed. The row was written before its first run.

## Results

From `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml tg` on the extracted
netlist. Ron is in ohm.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ron_max | 1137.6 | 5807.7 | 791.93 |
| ron_max_at | 2.14 V | 1.49 V | 3.12 V |
| ron_window | 756.55 | 5807.7 | 370.22 |
| ron_0v8 | 289.06 | 350.34 | 285.94 |
| ron_1v35 | 425.01 | 1761.1 | 334.53 |
| ron_1v9 | 756.55 | 1384.4 | 370.22 |
| ioff | 19.0 pA | 5.41 pA | 5.46 nA |

The row is met at every corner, with 11 % of margin at ss_cold. `signoff sim signoff/prims.toml tg
--schematic` gives the same Ron to five digits, because the extraction carries capacitance only. At
tt and ff_hot the largest Ron lies above the window, where the nfet's drive has fallen off and the
pfet carries most of the current.

ioff is the most an open gate passes, with the whole supply across it. A separate operating point
on the schematic at ff_hot gave 5.46 nA into B and 5.58 nA out of A, so that figure is channel
leakage, and with A at 1.9 V and B at 1.35 V, the largest step an open gate sees in R(b), it gave
3 pA. The pfet's junctions at B carry ngspice's gmin, which adds about 2 pA per volt of VDD with
two fingers. The ss_cold figure is that floor and did not change with the finger width, so it
only bounds the leakage from above.

The unit tests compare the bench's Ron at 1.35 V at tt with V / I at 1 uA forced through the gate
within 2 %, read a 4.7 kOhm stand-in within 0.1 %, and check the pick of the largest Ron on
stand-ins whose largest value lies at the start and at the end of the sweep.
