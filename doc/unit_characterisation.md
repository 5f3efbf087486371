# Transconductor unit

One unit of the ping-pong filter converts INP - INN into an output current through R1 and a pair of
programmable mirrors, as in "A Continuous, Low-Glitch, Low-Offset, Programmable Gain and Bandwidth
Gm-C Filter" (section IV.A, Fig. 7 to 9). The unit and its bias cell are schematics rendered from
aucgmc/params/gmc_unit.toml by aucgmc/unit.py into views/gmc_unit.spice. Nothing of the unit is
laid out yet, apart from its two banks, prim_bank_n and prim_bank_p.

## Circuit

Node 2 is held at INN by A1, and the current (INP - INN) / R1 flows into it through R1 and S_r2. A
copy of the source bank's nine reference cells sources Ib into node 2 as well. All of it leaves node
2 through MX, the second stage of A1, into REF, the input of the sink bank. The M1 loop holds REF
near 0.5 V and drives the sink bank's gate line. The sink bank returns K(g) (Ib + I_R1), and the
source bank, whose reference diode carries the same Ib, returns K(g) Ib, so the unit's output
current is -K(g) I_R1 plus what the auxiliary path adds.

| Block | Devices | Notes |
|---|---|---|
| A1 | PMOS pair, NMOS mirror load, MX, Miller capacitor with a series segment string | MX is the second stage; its source sits on REF |
| M1 loop | M3 (common gate on REF, gate at VB3), M4 (source follower onto the gate line), Cc on the M3 drain | M3's current I3 is taken out of REF again by NMOS units that match the ones feeding its PMOS source; cascodes hold each matched pair at one drain voltage |
| sink bank | prim_bank_n | reference on REF, gate line from M4, bit 0's dump to VDD |
| source bank | prim_bank_p (aucgmc/params/prim_bank_p.toml), the same weight table in pfets | reference diode through its cascode, sunk by one Ib unit, bit 0's dump to VSS |
| node 2 source | nine cells equal to the source bank's reference, with a cascode at VCP | the current into node 2 equals the source bank's reference by matching |
| auxiliary path | quad Na to Nd with tails of two and one units, sources PA and PB, cascodes P1 and P2, an NMOS mirror | the difference of the quad's two sides is added to REF, so gma = K(g) gmad |
| switches | S_r2, S_rd, S_r1 (the S_r2 cell), S1, S_out | transmission gates sized in studies/switch_ron.py |
| Ch | 4 cap_mim_m3_1 units of 22.21 um | plate to the hold node, bottom plate to VREF |
| code selectors | one per bit and bank | a cascode gate goes to VCN or VCP when its bit is set, to the rail when clear |
| bias cell | Ib from VDD through 54 segments and an NMOS diode; Ia from the Vgs of MA across 29 segments; VCN and VB3 from long NMOS diodes at Ia, VCP from a long PMOS diode at Ib | a small pull from the PA diode starts the Ia loop |

## Changes against the plan

Five points differ from "Transconductor unit" and "Bias" of the plan. Each was forced by a case
that the plan's form failed in simulation, by the device's threshold, or by a finding of the review
of the unit (U1 to U5 in "Design review").

- The pass device between node 2 and the mirror is an NMOS (MX), and it is A1's second stage. A
  PMOS follower from node 2 cannot conduct with node 2 at 0.8 V, because the pfet_g5v0d10v5
  threshold with body effect is about 1.0 V and its gate would have to go below VSS. With MX as
  the inverting second stage, the pair's pins are taken so that INN is still the non-inverting
  input of the two stages together and node 2 the inverting one.
- Node 2 is fed by a copy of the source bank's reference cells instead of a separate Ib source, and
  the auxiliary current is added at REF instead of in the source bank's reference branch. The raw
  offset is then set by matching within the two arrays and not by a PMOS source against an NMOS
  sink, and gma is still K(g) gmad.
- A2 is rendered (gmc_a2) but not placed. With A2 holding the P2 drain at REF, its sink took current
  out of REF, and the loop through the M1 loop's slow REF node was a positive path that oscillated
  rail to rail at tt with a 0.5 V input step. The P2 current now returns through a diode and its
  mirror into REF. Their drains differ by about 0.4 V, which moves the 58 nA they carry by well
  under the aux range.
- The quad's two sides both reach REF (through P1 directly and through P2 and the mirror), so the
  auxiliary current is bipolar without a standing current, and it keeps its sign at both ends of a-.
- The cascode bias of the sink bank (VCN) and the gate of M3 (VB3) come from the Ia branch, not from
  Ib. REF is VB3 less the Vgs of M3, and it must lie between the reference cascode's source and
  0.8 V less the Vds that MX needs. Taken from Ib, both rose with Ib at ff_hot, and REF reached
  0.79 V there, which left MX in triode with INN at 0.8 V (U4).

## Testbench

The testbench aucgmc/templates/benches/unit.sp.j2 holds one unit and one bias cell, with VREF at
1.35 V, INN at 1.0 V and OUT held at VREF by a source that reads the unit's current. aucgmc/unitbench.py
renders it for one analysis and corner and turns what ngspice prints into figures, and
studies/unit_characterisation.py runs every analysis below, as many at a time as --workers asks,
each in a folder of its own under build/unit/ with one ngspice thread. Mismatch runs use the kit's
mismatch models with seeds 1 to 30 (raw offset) or 1 to 10 (offset after auto-zero). "Scaled" means
that every xhigh_po segment length carries the body temperature factor of the model card, which
ngspice-45 leaves out (aucgmc/segments.py; one segment is held to the hand value at -40 C and 125 C
in tests/test_segments.py).

The unit has false DC solutions, in which node 2 sits at a rail or beyond it and R1's inner nodes
far outside the rails. The bench sets a start point for node 2, REF, the gate line and every R1
node, and every analysis that solves a DC point fails when node 2 ends more than 50 mV from INN or
when gm lies outside half to twice K / R1. Such runs are listed below as failed. The false points
are solver states and not states that the circuit reaches from a supply ramp (the review's start-up
run from a 10 us ramp at ss_cold settled in about 60 us), but the bench does not yet prove that for
each failed sample. In the run below 19 runs ended at a false point. Two of them had no mismatch
(gm(0) at ss_cold with the segments as simulated, and the DC start of the settled auto-zero run at
ff_hot and g = 0), and both had solved in the 33d2174 run. No run of this one stopped with an
ngspice error. The 33d2174 run had three that stopped with a power out of range (a value of 1e218 to
1e266 squared), and their cause is not known.

Every figure below comes from one run of `python studies/unit_characterisation.py --workers 3` on
the schematic of commit 1c1aac6 (build/unit/results.json, tables in build/unit/report.md), unless
the text names another run. Since 33d2174, whose run the document gave before, each side of the
sink bank's bit 0 split has two 2.0 x 20 um cascodes in series instead of one, as the source bank
already had, because one device per side left the OUT half barely cascoded ("NMOS mirror bank",
section "Bit 0"). Bit 0 of both banks has been a full leg split by two cascodes since 33d2174, so
figures quoted from the 81f6b49 run are from before the split. Of the figures without mismatch, Ro
at g = 127 rose from 0.276 to 0.286 GOhm against the 33d2174 run, and the settled auto-zero runs
at g = 127 moved by up to 12 % (section "Auto-zero settling"). The current-step time constants
moved by less than 1 %, and gm, the hold sweep, Cpar and the supply are unchanged in their printed
digits, apart from gm(0) at ss_cold, which failed. The change added devices to the netlist, and the
mismatch draw follows their order, so a seed does not give the same sample as at 33d2174 and seed
numbers do not compare between the runs.

## Results

### Transconductance and sign

gm is -dI_out / d(INP - INN) from INP = INN -+ 20 mV at the hold node held at VREF, so a positive
figure is the inverting sense of the filter.

| Corner | Segments | gm(0) (uS) | gm(64) (uS) | gm(127) (uS) | gm(64) / (K / R1) | I_out at INP = INN, g = 64 (nA) |
|---|---|---|---|---|---|---|
| tt | as simulated | 0.6754 | 1.276 | 1.868 | 1.0018 | -1.19 |
| tt | scaled | 0.6787 | 1.282 | 1.877 | 1.0018 | -1.16 |
| ss_cold | as simulated | failed | 1.110 | 1.625 | 1.0021 | 0.16 |
| ss_cold | scaled | 0.4979 | 0.9405 | 1.377 | 1.0030 | -0.93 |
| ff_hot | as simulated | 0.7942 | 1.500 | 2.198 | 1.0009 | 0.91 |
| ff_hot | scaled | 0.998 | 1.885 | 2.761 | 1.0006 | 3.54 |

K / R1 is the hand value with R1 taken from the model card for 54 segments at the corner. The mirror
ratio error against it is at most 0.3 % at g = 0 and 64 and 0.35 % at g = 127. gm(0) at ss_cold with
the segments as simulated ended at a false DC point with node 2 at 3.28 V. The 33d2174 run read
0.5876 uS there.

### Raw offset, auto-zero off

Thirty samples at g = 64, hold node at VREF, INP = INN, output current referred to the input by the
corner's gm (ff_hot with scaled segments). Three samples at tt are left out as false DC points
(seeds 1, 5 and 14, with node 2 at -0.62, 2.95 and -0.55 V), and every ff_hot sample solved.

| Corner | Samples | Mean (mV) | Sigma (mV) | Largest (mV) | 3 sigma of the output current (nA) |
|---|---|---|---|---|---|
| tt | 27 | 0.55 | 28.2 | 69.7 | 108 |
| ff_hot | 30 | 1.96 | 22.7 | 54.5 | 128 |

Both sigmas are lower than in the 33d2174 run (30.9 and 25.6 mV). At g = 64 bit 0 is clear and its
OUT half carries no current, so the change of the sink bank does not enter these figures, and the
difference is that of another draw.

### Auxiliary current against the hold node (DR7)

A DC sweep of a- from 0 V to VDD in 50 mV steps at g = 64 and INP = INN. The unit must source at
a- = 0 and sink at a- = VDD, and both ends must exceed the 3 sigma spread of the output current
above.

| Corner | Segments | Zero at a- (V) | I_out at a- = 0 (nA) | I_out at a- = VDD (nA) | gma (uS) | gma / gm1 | False points dropped |
|---|---|---|---|---|---|---|---|
| tt | as simulated | 1.346 | 165 | -203 | 0.307 | 0.24 | 0 |
| tt | scaled | 1.346 | 165 | -204 | 0.307 | 0.24 | 1 |
| ss_cold | as simulated | 1.351 | 121 | -144 | 0.321 | 0.29 | 0 |
| ss_cold | scaled | 1.347 | 107 | -123 | 0.324 | 0.34 | 1 |
| ff_hot | as simulated | 1.353 | 215 | -268 | 0.305 | 0.20 | 0 |
| ff_hot | scaled | 1.363 | 231 | -337 | 0.270 | 0.14 | 0 |

The current keeps its correcting sense at both ends at every corner. At tt and ff_hot both ends
exceed the 3 sigma spread (108 and 128 nA) with either form of the segments. The spread was not
measured at ss_cold, where the ends are 107 and 123 nA with scaled segments.

### Offset after auto-zero

A static figure: the hold voltage that the auto-zero loop settles to at DC, held in signal mode with
OUT at VREF, and the output current left there referred to the input. It holds the output-resistance
and finite-gain terms of the offset budget and none of S1's injection or the hold droop, which need
the pingpong bench.

| Corner | Code | Nominal (mV) | Samples | Worst sample (mV) | Raw offset of the worst raw sample (mV) | Lowest hold voltage (V) |
|---|---|---|---|---|---|---|
| tt | 64 | -0.008 | 6 of 10 | -0.085 | -28.3 | 1.257 |
| tt | 127 | -0.009 | 9 of 10 | -0.174 | -46.9 | 1.206 |
| ss_cold | 64 | -0.002 | 9 of 10 | -0.171 | -49.9 | 1.220 |
| ss_cold | 127 | 0.001 | 10 of 10 | -0.177 | -50.7 | 1.219 |
| ff_hot | 64 | 0.012 | 8 of 10 | -0.177 | -21.0 | 1.218 |
| ff_hot | 127 | 0.008 | 7 of 10 | -0.150 | 16.4 | 1.245 |
| ss_cold_4v2 | 64 | failed | 9 of 10 | -0.315 | -65.1 | 1.194 |
| ss_cold_4v2 | 127 | -0.311 | 9 of 10 | -0.887 | -50.8 | 1.231 |

Every sample not counted was a false DC point. Two of them, ff_hot seed 8 and ss_cold_4v2 seed 1,
both at g = 127, had node 2 at INN and were caught by their gm (-208 uS and 55.6 uS against 2.76
and 1.62 uS). The one failed nominal run, ss_cold_4v2 at g = 64, left node 2 at -0.48 V, as it did
in the 33d2174 run. Where the nominal run failed, the row still gives the samples that did not.

At the crossing ss_cold_4v2 (ss, 4.2 V, -40 C), no counted sample at g = 127 is over the 1 mV limit
of the offset rows, where two of ten were in the 33d2174 run (-1.45 and -1.19 mV). Seed 3 comes
closest, leaving -0.89 mV from a raw offset of -51 mV, and seed 5 leaves -0.81 mV from -40 mV. A
straight line through the nine samples gives 18 uV of residual per mV of raw offset, against 19 uV
in the 33d2174 run, so the margin comes mostly from this draw, whose raw offsets at g = 127 reach
-51 mV against -80 mV. A sample whose raw offset is more negative than about -52 mV would still
leave more than 1 mV, and the 3 sigma raw offset at tt is 85 mV. At that corner the output
resistance of the sink bank is lowest (U1 and U3 in "Design review").

### Auto-zero settling

The unit in auto-zero at g = 0 and 127. "Settled" starts from the hold voltage that the DC solution
gives, with the unit output at VREF - 0.52 V when S1 closes at 1 us. "Empty" holds the hold node at
0 V by a bench switch that opens at 1 us. Settling is to 1 mV of the final hold voltage.

| Corner | Code | Start | Final hold (V) | Settles (us) | Time constant (us) | Largest excursion (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | settled | 1.3455 | 0 | | 0.97 |
| tt | 0 | empty | 1.3455 | 170 | 16.0 | |
| tt | 127 | settled | 1.3455 | 3.9 | | 2.0 |
| tt | 127 | empty | 1.3455 | 55.9 | 5.5 | |
| ss_cold | 0 | settled | 1.3496 | 0 | | 0.94 |
| ss_cold | 0 | empty | 1.3496 | 217 | 22.9 | |
| ss_cold | 127 | settled | 1.3534 | 4.2 | | 1.9 |
| ss_cold | 127 | empty | 1.3534 | 71.9 | 8.1 | |
| ff_hot | 0 | settled | failed | | | |
| ff_hot | 0 | empty | 1.3521 | 145 | 13.4 | |
| ff_hot | 127 | settled | 1.3490 | 4.6 | | 2.4 |
| ff_hot | 127 | empty | 1.3490 | 48.0 | 4.3 | |

The settled start at ff_hot and g = 0 failed because the DC solution that sets its start ended at a
false point with node 2 at 5.2 V. In the 33d2174 run that case settled in 0.35 us. At g = 127 the
settled starts take 3.9 to 4.6 us with a largest excursion of 1.9 to 2.4 mV, against 3.8 to 4.3 us
and 2.1 to 2.7 mV in the 33d2174 run. Every case that ran settles inside one 0.5 ms half period. At
g = 0 and ss_cold the loop's time constant is 22.9 us, so a half period holds 22 of them.

### Current step when node r joins node 2 (DR2)

The unit starts in auto-zero with INP - INN = +-0.5 V (I_R1 about 0.17 uA, so that K(64) I_R1 is
close to the 0.68 uA that a hand-over carries at b = 0). At 1 us node r moves from INN to node 2.

| Corner | Sense | Output step (nA) | Time constant (ns) | Settles to 1 % (us) |
|---|---|---|---|---|
| tt | sinking | -638 | 761 | 4.55 |
| tt | sourcing | 637 | 960 | 5.41 |
| ss_cold | sinking | -556 | 954 | 5.43 |
| ss_cold | sourcing | 554 | 1364 | 7.15 |
| ff_hot | sinking | -751 | 586 | 3.79 |
| ff_hot | sourcing | 750 | 668 | 4.18 |

The sink-bank gate line is driven by M4, whose gm (two devices) reads 76, 88 and 65 uS at tt,
ss_cold and ff_hot in the supply runs. With the 12.0 pF that the first bank measured after
extraction ("NMOS mirror bank", section "Sizes"), the line's pole is gm4 / (2 pi 12.0 pF) = 1.0, 1.2
and 0.86 MHz. The loop's own 1 / (2 pi tau) is 117 to 272 kHz, so the pole lies 4.8 to 6.1 times
above it at tt, 7.0 to 10 times at ss_cold and only 3.2 to 3.6 times at ff_hot.

### Output resistance and Cpar

| Figure | Run | Value |
|---|---|---|
| Ro of both banks, g = 64 | ff_hot, scaled, OUT at VREF -+ 0.1 V | 0.442 GOhm |
| Ro of both banks, g = 127 | same | 0.286 GOhm |
| Cpar of the unit output, S1 and S_out open | tt / ss_cold / ff_hot, AC at 100 kHz, output at VREF - 0.5 V | 14.2 / 13.2 / 19.2 fF |

Ro at g = 127 rose to 0.286 GOhm from the 0.276 GOhm of the 33d2174 run, which had one cascode per
side of the sink bank's split, but it is still about 10 % below the 0.319 GOhm of the 81f6b49 run,
before bit 0 was split. The gain of 4 % is smaller than the sink bank's own 7 % at ff_hot ("NMOS
mirror bank", section "Bit 0") because the source bank, unchanged, is in parallel. g = 64, where
bit 0 is clear, is unchanged. Cpar comes from the schematic devices alone (bank cascode drains and
the two switches). It is as in the 33d2174 run, 1.0 fF above the 81f6b49 run at every corner, and
the wiring comes with the layout.

### Supply at g = 127

Per unit, from the drain currents of the devices that carry each item. "Scaled" is the silicon
figure that the plan's budget uses.

| Item | tt | tt scaled | ss_cold | ss_cold scaled | ff_hot | ff_hot scaled |
|---|---|---|---|---|---|---|
| source bank, K(127) Ib | 4.15 | 4.17 | 2.61 | 2.23 | 6.83 | 8.43 |
| node 2 source and source-bank reference | 1.50 | 1.51 | 0.95 | 0.81 | 2.47 | 3.05 |
| A1 (first stage; MX carries the node 2 current) | 0.63 | 0.63 | 0.56 | 0.47 | 0.72 | 0.92 |
| M3 and M4 | 5.18 | 5.21 | 4.56 | 3.83 | 5.99 | 7.65 |
| auxiliary quad sources | 0.54 | 0.54 | 0.38 | 0.32 | 0.72 | 0.91 |
| not itemised (bit 0 dump halves, selectors, leakage) | 0.16 | 0.16 | 0.12 | 0.10 | 0.21 | 0.27 |
| unit, all of VDD | 12.2 | 12.2 | 9.18 | 7.77 | 16.9 | 21.2 |
| bias cell | 5.43 | 5.46 | 4.27 | 3.61 | 7.31 | 9.19 |
| two units and the bias cell | 29.7 | 29.9 | 22.6 | 19.1 | 41.2 | 51.6 |

The clock generator and the code drivers are not built and are not in these figures.

As a hand check of the itemising, the node 2 source and the source-bank reference carry 2 Ib, so
Ib is 0.75 uA at tt, and K(127) Ib = 199 / 36 x 0.75 uA = 4.15 uA, the source bank's reading. The
items add up to the whole VDD current within 0.16 uA at tt. That is 0.04 uA more than in the
81f6b49 run, about the 2 Ib / 36 that the dump halves of bit 0 in the two banks carry at g = 127.

### Switches

From `python studies/switch_ron.py` at commit 81f6b49, whose switches 1c1aac6 keeps, worst Ron over
each switch's range against its rule.

| Switch | W/L (um), both devices | ss_cold | tt | ff_hot | Rule (ss_cold / tt / ff_hot) |
|---|---|---|---|---|---|
| S_r2, S_rd, S_r1 | 2.0/0.5 | 3.12 k | 3.05 k | 2.80 k | below 0.2 % of R1: 6.82 / 5.90 / 4.01 k |
| S1 | 0.42/0.5 | 115 k | 21.3 k | 8.8 k | Ron Ch below 1 us: 250 k |
| S_out | 2.5/0.5 | 25.9 k | 3.41 k | 1.55 k | K I_R1 Ron below 0.1 V: 32.5 / 21.4 / 10.7 k |

At 2.0 um S_out read 31.7 k at ss_cold, 2.4 % under its limit, so the unit takes 2.5 um.

## Budgets against the plan

Each line of the plan's budgets that the unit bears on, with the plan's value and the measured one
from the run above. Lines that need the filter (bandwidth, area of the whole, the glitch and offset
rows themselves) are not measured here.

### Supply (limit 60 uA, g = 127)

| Item | Plan, tt | Measured, tt | Plan, ff_hot silicon | Measured, ff_hot scaled |
|---|---|---|---|---|
| source banks, two | 8.7 | 8.3 | 18.2 | 16.9 |
| node 2 sources and bank references, two | 3.2 | 3.0 | 6.6 | 6.1 |
| A1, two | 8 | 1.3 | 10 | 1.8 |
| M3 and M4, two | 7.5 | 10.4 | 9.4 | 15.3 |
| A2 and aux tails, two | 1.6 | 1.1 | 2 | 1.8 |
| bias cell | 2.5 | 5.4 | 4.5 | 9.2 |
| clock generator and code drivers | below 0.2 | not built | below 0.5 | not built |
| total | about 32 | 29.7 | about 51 | 51.6 |

The total at ff_hot is 8.4 uA under the limit, but only 0.4 uA under the 52 uA at which the plan
starts its cut order, and the clock generator and code drivers are not in it yet. With the plan's
0.5 uA for them it would reach 52.1 uA, past that point. M3 and M4 are 5.9 uA over their line and
the bias cell 4.7 uA over, while A1 is 8 uA under, because MX carries the node 2 current that the
plan gave A1 an output stage for. Of M3 and M4, I4 is 3.85 uA per unit at tt, and I3 with the diode
branch that sets it is 1.34 uA. The bias cell draws 5.43 uA at tt. Ib (0.75 uA) runs in its own
branch, in the PB diode and in VCP, and the other 3.18 uA in five Ia branches of equal mirrors
(VCN, VB3, both sides of the Ia loop and the NA diode), about 0.64 uA each. We propose to cut in
this order before the plan's own order: VCN and VB3 from one Ia branch with stacked diodes (about
0.64 uA at tt), the PB and VCP branches at half of Ib (about 0.75 uA), then I4 by a third with Cc
raised to keep the line's pole at twice the crossover at ss_cold. None of these was simulated.

### Hand-over glitch (limit 10 mV)

| Term | Plan | Now |
|---|---|---|
| charge sharing, Cpar / (C + Cpar) dV | 3.8 mV with Cpar = 0.1 pF | Cpar of the devices 13 to 19 fF, the wiring not known until layout; hold voltages lie within 0.16 V of VREF at every measured sample, so dV stays near the plan's 0.7 V |
| crossover residual at step 3 | 1.4 mV from 32 ns responses | 6 mV at tt and 10 mV at ss_cold (estimate below) |
| switch charge into OUT | 0.2 mV | not measured |

The crossover residual is the charge that OUT misses while one unit's current rises and the other's
falls, I (tau_falling - tau_rising) for two first-order responses. The incoming unit and the
outgoing unit move in opposite senses, so their time constants are the two rows of one corner in the
current-step table. With 0.64 uA at tt the difference of 0.20 us gives 0.13 pC, 6.1 mV on 21 pF.
With 0.555 uA at ss_cold the difference of 0.41 us gives 0.23 pC, 9.7 mV on 23.5 pF (C at cap high
and the load). At ff_hot, now that both senses ran, 0.75 uA and a difference of 0.08 us give
0.06 pC, about half of the tt charge. The estimate alone reaches the limit at ss_cold, so the glitch rows
will fail unless the two senses are made to settle alike or the loop is made faster. The asymmetry
comes from the M1 loop, whose M3 drain is pulled up by I3 (0.67 uA at tt, 0.33 uA per M3 device) but
down by M3 itself. We propose to take the sink bank with narrower fingers (the plan's 0.42 x 20 um
cell has 1,982 um2 of live gate against 4,700 um2), which cuts the gate line, Cc and the time
constants by about 2.4, and to raise I3 so that a 0.7 uA step no longer reaches its limit. Step 4
must also move from 1.1 us to about 8 us after the edge, since the slowest response settles to 1 %
in 7.2 us.

### Input-referred offset (limit 1 mV)

| Term | Plan | Now |
|---|---|---|
| output resistance and finite auto-zero gain, static | 0.22 mV | at most 0.18 mV over 6 to 10 samples at tt, ss_cold and ff_hot, and at most 0.89 mV (seed 3, g = 127, 9 samples) at the ss_cold_4v2 crossing |
| raw offset to cancel, 3 sigma at 4.2 V | 70 mV | 3 sigma of 85 mV at tt and 68 mV at ff_hot (sigma 28 and 23 mV over 27 and 30 samples), largest sample 70 mV at tt |
| S1 injection, R1 against R1', hold droop | 0.14 mV | not measured, they need the pingpong bench |

The raw offset at tt is larger than planned because the source bank and the node 2 source add
their own spread to the sink bank's. At ff_hot it is now inside the plan's line, but the 33d2174
draw gave 77 mV there, so the line is not shown to be met. The static residual at tt, ss_cold and
ff_hot is under the plan's 0.22 mV in this draw, where the 33d2174 run reached 0.23 mV, and the
ss_cold_4v2 crossing is four times that line. The aux range still covers the raw offset at tt and
ff_hot (full steer at least 165 and 215 nA against a 3 sigma of 108 and 128 nA), and the hold
voltage stayed within 0.16 V of VREF in every sample.

### Gain at mid-scale (limit 10 V/V within 5 %)

| Term | Plan | Now |
|---|---|---|
| mirror ratio, systematic | 0.5 % | gm(64) within 0.3 % of K / R1 at every corner |
| bank output resistance against R(128) | 1.5 % with 0.5 GOhm | 0.44 GOhm at ff_hot, g = 64, scaled; R(128) of 5.3 MOhm there gives 1.2 %; ss_cold was not part of this run |

### Auto-zero and the M1 loop

| Item | Plan | Now |
|---|---|---|
| gma | about gm1 / 5 | gm1 / 7 to gm1 / 3 |
| auto-zero loop | about 10 kHz, 20 time constants in a half period | time constant 13 to 23 us at g = 0, 22 of them in a half period at ss_cold |
| gate-line pole against the loop crossover | twice, at ss_cold | 7.0 to 10 times at ss_cold and 3.2 to 3.6 times at ff_hot, 12.0 pF line |
| step 4 delay | 1.1 us, ten loop time constants | time constants 0.59 to 1.36 us; settling to 1 % takes up to 7.2 us |
| A1 GBW | at least 5 MHz | not measured by the study; see below |

The Miller capacitor (1.8 pF) and the six segments in series with it were chosen in AC runs of the
node 2 follower that are not kept in the project. With 0.4 pF and no segments the follower peaked
about four times near 4 MHz at tt, and a 0.5 V input step then left node 2 wandering by 0.3 V for
tens of microseconds. The chosen values lower A1's bandwidth well below 5 MHz, because MX carries
only 0.13 Ib at INP = 0 with INN at VDD - 1.6 V and its pole falls with it. The bandwidth that the
switch-node input later needs is not known yet, so this is a miss against the plan to be measured
with the linearity and pingpong benches.

## Not done

- No layout of the unit, as the issue says. Both banks are drawn cells, simulated here on their
  schematics, and the node 2 source is a schematic only.
- The false DC points listed above are not yet replaced by a start from a supply ramp, and the
  three runs of the 33d2174 run that stopped with an ngspice error are not explained.
- The ss_cold corner of Ro, the switch-charge and hold-droop terms, and the crossings other than
  ss_cold_4v2 were not part of this run.
