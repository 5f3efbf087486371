# NMOS quad

The quad is the input stage of a unit's auxiliary path. Two nfet pairs share the inputs with
opposite sense. Na and Nb sit on a tail of two units, Nc and Nd on a tail of one unit, and the
drains of Na and Nc form one side (NL) while those of Nb and Nd form the other (NR):

    I(NL) - I(NR) = (I(Na) - I(Nb)) - (I(Nd) - I(Nc))

Near zero the two pairs cancel most of each other's current, so the quad's gm is small. At full
steer each pair hands its whole tail to one side, and the difference is one tail unit, with the
sign of the small-signal gm. In the unit, APLUS is VREF and AMINUS is the hold node. The test cell
is prim_quad_n, built from aucgmc/params/prim_quad_n.toml.

## Ports

| Port | Function |
|---|---|
| APLUS | gates of Na and Nd |
| AMINUS | gates of Nb and Nc |
| NL | drains of Na and Nc |
| NR | drains of Nb and Nd |
| NA | gates of the three tail units |
| VSS | tail sources, substrate, guard ring and every dummy gate |

The two tail nodes are internal nets, tab (under Na and Nb) and tcd (under Nc and Nd). The bench
reads them as v(xdut.tab) and v(xdut.tcd).

## Sizes

The unit's netlist has one 0.5 x 20 um device for each of Na and Nb and one 1.0 x 20 um device for
each of Nc and Nd. Those four single fingers can't be drawn as a common centroid. A single finger
has its centroid at the centre only if it is the centre, which leaves room for one device, and
splitting a 0.5 um finger in width goes below the 0.42 um of the device. Halves in series placed
apart would not cancel a gradient either, because the lower half of a series pair works in triode
and the upper one in saturation. Drawing 1.0 um fingers next to 0.5 um ones would also put the two
pairs in different width ranges of the model, while the cancellation depends on the ratio of their
W / L.

We therefore draw every quad device from one piece: two 0.5 x 20 um fingers in series. Na and Nb
hold two pieces in parallel, Nc and Nd four. Each device keeps the W / L of the unit's device
(1/40 and 1/20), at four times its gate area. The tails keep the unit's size, 0.42 x 20 um, two
units under AB and one under CD.

| Device | Unit's device | Drawn | W / L | Gate area |
|---|---|---|---|---|
| Na, Nb | 0.5 x 20 um | 2 pieces of 2 x (0.5 x 20 um) in series | 1/40 | 40 um2 each |
| Nc, Nd | 1.0 x 20 um | 4 pieces of 2 x (0.5 x 20 um) in series | 1/20 | 80 um2 each |
| tail AB | 2 x (0.42 x 20 um) | same | | 16.8 um2 |
| tail CD | 0.42 x 20 um | same | | 8.4 um2 |

The pieces read close to the unit's devices. The quad bench, run on the schematic as the unit tests
run it (build.quad_bench with a netlist), gives the following for the drawn netlist and for the
unit's single devices (tests/cases/quad_unit_sizes.spice):

| Corner | gm at zero, drawn (nS) | gm at zero, unit's devices (nS) | Full steer, drawn (nA) | Full steer, unit's devices (nA) |
|---|---|---|---|---|
| tt | 75.71 | 77.49 | 52.071 | 52.112 |
| ss, 2.7 V, -40 C | 78.86 | 73.38 | 37.197 | 37.219 |
| ff, 4.2 V, 125 C | 64.79 | 74.71 | 74.215 | 74.313 |

The full-steer current is set by the tails and does not move. The gm, a small difference of two
large terms, moves by -2.3 %, +7.5 % and -13.3 %. The larger area halves the threshold share of the
quad's offset current. It also puts 120 um2 of gate on the hold node (Nb and Nc), about 0.36 pF at
the full oxide capacitance of the 11.6 nm oxide, against 30 um2 in the unit's sizes. That is up to
9 % of Ch, which slows the auto-zero loop by as much and lowers S1's injection step by as much. The
unit's netlist still carries the single devices.

## Layout

Every device is placed by the common-centroid routine from the weight table (2, 2, 4, 4 pieces)
on a grid of six rows and two columns. Slots are filled in point-symmetric pairs, so each device
has its centroid at the array centre, and the two pairs are cross-coupled:

| Row (bottom up) | Left | Right |
|---|---|---|
| 1 | Nc | Nd |
| 2 | Na | Nb |
| 3 | Nc | Nd |
| 4 | Nd | Nc |
| 5 | Nb | Na |
| 6 | Nd | Nc |

The two pieces of a row share one diffusion and the strip between them, which is their common
tail node (tcd or tab), so every piece has one end on the shared strip and one at the row end. A
2 um dummy finger closes each row end on a diffusion of its own with both sides on VSS. A dummy
that shared the outer drain strip would be a device on NL or NR, which LVS keeps and the netlist
would have to list. A dummy row lies below and above the grid, with the same diffusions and gate
lengths as a grid row, on a VSS strap.

The tails take one row above the upper dummy row, in the order dummy, AB, CD, AB, dummy. Each
group has a diffusion of its own with VSS at its outer ends, so the two AB units are mirror images
about the CD unit and the tail ratio has its centroid at the row centre as well.

The grid rows have no poly strap, since each carries both inputs. Every gate has its own contact
below the diffusion, and a metal1 bar joins the two contacts of a piece. Each grid column has an
APLUS and an AMINUS line on metal2 over the middle of its pieces. The APLUS lines are the inner
pair and join below the grid, the AMINUS lines join above it, so no two lines cross. The tail gates
are joined on metal1, and the dummy gates run on metal1 into the ring. NL, NR, tab and tcd leave
every row on metal1 tracks to four metal2 buses at the right of the array.

A p+ tap stripe lies under every row and joins the one guard ring around the cell. The cell
measures 92.5 x 26.8 um in the build report (build/reports/prim_quad_n.size), and signoff gives
its area as 2524 um2. The live gate area is 240 um2 in the quad and 25 um2 in the tails.

## Testbench

The bench aucgmc/templates/benches/quad.sp.j2 drives NA from one tail unit as a diode. Its current
is 25 nA/V x (VDD - 1.2 V), which gives the tail units what the unit's bias cell gives them,
within 2.5 % at tt and ss_cold and 4 to 6 % more at ff_hot. The unit's AB tail units carry 51.0,
36.5 and 68.1 nA at tt, ss_cold and ff_hot on the schematic, at the operating point of its
raw-offset run (g = 64, hold node at VREF). We take a current that follows the supply and not a fixed one
because the full-steer rows depend on the tail current at each corner. The unit's Ia is a Vgs
across segments and moves little with the supply itself, so the law stands for the corner pairs of
the sign-off and not for a supply sweep. The diode is a kit device of the bench, which signoff
notes as a device in no layout.

NL and NR are held at 1.4 V, where the cascode sources hold them in the unit (1.40, 1.43 and
1.36 V at tt, ss_cold and ff_hot). APLUS and AMINUS move by half the difference each about 1.35 V,
and the difference is swept from -1 V to 1 V in 10 mV steps. The bench prints:

| Figure | Meaning | Unit |
|---|---|---|
| itail | current of the tail diode | nA |
| vtab, vtcd | tail nodes at zero difference | V |
| gm0 | (I(+10 mV) - I(-10 mV)) / 20 mV, with I = I(NL) - I(NR) sunk by the quad | nS |
| iup, idown | I at +10 mV and -10 mV | nA |
| ifull_pos, ifull_neg | I at +1 V and -1 V | nA |
| ioff | I at zero, the quad's offset current | nA |
| vsteer | difference at which I reaches 95 % of ifull_pos | V |

The quad is steered at 0.41, 0.32 and 0.55 V (vsteer at tt, ss_cold and ff_hot), so the
full-steer figures are read at 1.8 to 3.1 times that. Past the steering point the current still
rises slowly, by 0.6 % at tt and 1.0 % at ff_hot from 0.75 V to 1 V, as the tail nodes follow the
higher input and the tails' drain voltage grows.

## Hand values

The pairs' common sources stay put under an even split of the difference, so each pair's gm is
that of one of its devices, and

    gm0 = gm(Na) - gm(Nc)

With its source held at the bench's tail voltage, one Na at 50.0 nA reads 422.6 nS (gm/Id of
8.45 /V) and one Nc at 25.9 nA reads 347.3 nS (13.4 /V) at tt, which gives 75.2 nS. The same
reading gives 78.0 nS at ss_cold and 64.5 nS at ff_hot. The square law would give zero, since Na
has half of Nc's W / L at twice its current, and weak inversion would give the tail unit over
2 n Ut, about 0.78 uS. Both devices sit between the two, well under the weak-inversion gm/Id of
about 30 /V, so gm0 comes from the devices' own gm and not from either limit. The unit tests hold
the bench's gm0 to this difference within 3 % (tests/cases/quad_half.sp.j2).

At full steer the difference is the AB tail less the CD tail, one tail unit, so it follows the
diode's current less the small difference in drain voltage between the diode and the tails.

The threshold share of the offset current follows from the kit's mismatch of about
8.2 mV um / sqrt(W L) per device. A piece behaves as one device of twice the finger's area, so Na
has a threshold spread of 1.30 mV and Nc of 0.92 mV. The pairs then give 1.83 mV x 422.6 nS =
0.78 nA and 1.30 mV x 347.3 nS = 0.45 nA, 0.90 nA sigma together. The current factor adds to it.

## Results

From `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml quad` on the extracted
netlist. The Monte Carlo line holds 30 samples at tt with the kit's mismatch models.

| Figure | Hand value | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| itail (nA) | 25 nA/V x (VDD - 1.2 V) | 52.5 | 37.5 | 75 |
| gm0 (nS) | gm(Na) - gm(Nc) | 75.714 | 78.856 | 64.715 |
| ifull_pos (nA) | one tail unit | 52.071 | 37.197 | 74.206 |
| ifull_neg (nA) | minus one tail unit | -52.071 | -37.197 | -74.206 |
| vsteer (V) | | 0.40746 | 0.32147 | 0.54646 |
| vtab (V) | | 0.24727 | 0.20372 | 0.29637 |
| vtcd (V) | | 0.33939 | 0.27348 | 0.42195 |

| Monte Carlo, tt | Mean | Sigma | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| ioff (nA) | 0.32 | 1.15 | -3.12 | 3.76 |
| ifull_pos (nA) | | 2.25 | | |
| gm0 (nS) | | 4.73 | | |

The rows quad_gm0, quad_offset_mc and quad_offset_mc_neg are met at every corner. The offset row
was written with an upper bound only, and signoff's 3 sigma statistic holds that bound against the
mean plus 3 sigma, so the lower side has a row of its own. The measured sigma of 1.15 nA sits above
the threshold share of 0.90 nA, as expected with the current factor added. The full-steer spread
in the Monte Carlo comes mostly from the tail units against the bench's diode.

The full-steer rows are not met at ss_cold, where the quad gives 37.197 nA against 37.6 nA. The
37.6 nA is the largest 3 sigma spread of the output current in "Transconductor unit" (section "Raw
offset, auto-zero off"), 142 nA at ff_hot, over K(64). At ss_cold the unit's bias gives its tail units 36.5 nA, so the unit would see
slightly less there than the bench. The spread itself was not measured at ss_cold, where Ib is
lower. Both rows stand in the pending list with the figure. They are met once the tail unit carries
about 38 nA at ss_cold, which is a matter of the unit's bias cell and not of the quad, or once a
measured spread at ss_cold lowers the need there.

The quad has no resistor or capacitor, so the crossing corners of the plan were not run.
