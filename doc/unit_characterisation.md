# Transconductor unit

One unit of the ping-pong filter converts INP - INN into an output current through R1 and a pair of
programmable mirrors, as in "A Continuous, Low-Glitch, Low-Offset, Programmable Gain and Bandwidth
Gm-C Filter" (section IV.A, Fig. 7 to 9). The unit and its bias cell are schematics rendered from
aucgmc/params/gmc_unit.toml by aucgmc/unit.py into views/gmc_unit.spice. Nothing of the unit is
laid out yet, apart from its two banks, prim_bank_n and prim_bank_p.

Since the filter was built around it (doc/filter.md), each segment string of the unit and the bias
cell is simulated as one device of the string's resistance, and the bias cell carries two
decoupling capacitors, on VCP and on the source of the VCP diode. The figures below are from the
segmented netlist of b99b932 and were not run again on the present one.

## Circuit

Node 2 is held at INN by A1, and the current (INP - INN) / R1 flows into it through R1 and S_r2. A
copy of the source bank's nine reference cells sources Ib into node 2, and six outputs of the M1
loop's I3 mirror add a standing current Is. All of it leaves node 2 through MX, the second stage of
A1, into REF, the input of the sink bank, and six units matched to the I3 mirror take Is out of REF
again. The M1 loop holds REF near 0.4 V and drives the sink bank's gate line. The sink bank returns
K(g) (Ib + I_R1), and the source bank, whose reference diode carries the same Ib, returns K(g) Ib,
so the unit's output current is -K(g) I_R1 plus what the auxiliary path adds.

| Block | Devices | Notes |
|---|---|---|
| A1 | PMOS pair, NMOS mirror load, MX, Miller capacitor with a series segment string | MX is the second stage; its source sits on REF |
| standing current | six 2/20 pfet outputs of the I3 mirror with one cascode into node 2, six 1/20 nfet NA units out of REF | MX carries Ib + Is + I_R1, so it stays on when I_R1 cancels nearly all of Ib |
| M1 loop | M3 (common gate on REF, gate at VB3), M4 (source follower onto the gate line), Cc (four 1 pF units) on the M3 drain, two 1 pF units on REF | M3's current I3 is taken out of REF again by NMOS units that match the ones feeding its PMOS source; cascodes hold each matched pair at one drain voltage |
| sink bank | prim_bank_n | reference on REF, gate line from M4, bit 0's dump to VDD |
| source bank | prim_bank_p, the same weight table in pfets | reference diode through its cascode, sunk by one Ib unit, bit 0's dump to VSS |
| node 2 source | nine cells equal to the source bank's reference, with a cascode at VCP | the current into node 2 equals the source bank's reference by matching |
| auxiliary path | three copies of the quad Na to Nd, each with tails of two and one units, sources PA and PB, cascodes P1 and P2, an NMOS mirror | the difference of the quad's two sides is added to REF, so gma = K(g) gmad |
| switches | S_r2, S_rd, S_r1 (the S_r2 cell), S1, S_out | transmission gates sized in studies/switch_ron.py |
| Ch | 4 cap_mim_m3_1 units of 22.21 um | plate to the hold node, bottom plate to VREF |
| code selectors | one per bit and bank | a cascode gate goes to VCN or VCP when its bit is set, to the rail when clear |
| bias cell | Ib from VDD through 54 segments and an NMOS diode; Ia from the Vgs of MA across 29 segments; VCN and VB3 from long NMOS diodes at Ia; VCP from a long PMOS diode at Ib whose source sits 8 segments below VDD | a small pull from the PA diode starts the Ia loop |

## Changes against the plan

Nine points differ from "Transconductor unit" and "Bias" of the plan. Each was forced by a case
that the plan's form failed in simulation, by the device's threshold, or by a finding of a review
(U1 to U5 and F1 in "Design review").

- The pass device between node 2 and the mirror is an NMOS (MX), and it is A1's second stage. A
  PMOS follower from node 2 cannot conduct with node 2 at 0.8 V, because the pfet_g5v0d10v5
  threshold with body effect is about 1.0 V and its gate would have to go below VSS. With MX as
  the inverting second stage, the pair's pins are taken so that INN is still the non-inverting
  input of the two stages together and node 2 the inverting one.
- Node 2 is fed by a copy of the source bank's reference cells instead of a separate Ib source, and
  the auxiliary current is added at REF instead of in the source bank's reference branch. The raw
  offset is then set by matching within the two arrays and not by a PMOS source against an NMOS
  sink, and gma is still K(g) gmad.
- A2 is rendered (gmc_a2) but not placed. With A2 holding the P2 drain at REF, the loop through the
  M1 loop's slow REF node oscillated rail to rail at tt with a 0.5 V input step. The P2 current now
  returns through a diode and its mirror into REF.
- The quad's two sides both reach REF (through P1 directly and through P2 and the mirror), so the
  auxiliary current is bipolar without a standing current, and it keeps its sign at both ends of a-.
- VCN and VB3 come from the Ia branch, not from Ib, so that REF stays low at ff_hot (U4).
- MX carries a standing current (F1). At INP = 0 V the R1 current cancels up to 87 % of Ib, and at
  a hand-over that step saturated A1's first stage. Its Miller network then pulled MX's gate to
  0.04 V, and with MX off Cm coupled the gate's fall back onto node 2, which fell to 0.01 V. Is is
  0.67 uA at tt and 0.56 uA at ss_cold, 0.9 and 1.2 times Ib, so MX never carries less than about
  half of its quiescent current.
- Cc is four units instead of six, and two units sit on REF (F1). At the hand-over in which MX must
  carry more, the M3 drain is pulled up only by I3, and REF rose to 1.1 V while the gate line moved.
  The capacitor on REF holds REF while the smaller Cc lets the gate line move faster.
- VCP is taken from a PMOS diode whose source sits 8 segments below VDD (U1). At the ss, 4.2 V,
  -40 C crossing the b5 cascode of the source bank (0.89 x 1 um) carried 2.1 nA of impact
  ionisation current at 2.5 V of drain-source voltage, which set the output resistance of both
  banks at g = 127 to 98 MOhm. The segments carry Ib, so VCP drops by 8/54 of VDD - V(NB), about
  0.4 V at 4.2 V and 0.19 V at 2.7 V, and no current is added.
- The aux path is three copies of the drawn quad and its tails in parallel (G2). The standing
  current's source and sink widened the 3 sigma raw current at g = 64 to 179 nA at the ss, 4.2 V,
  -40 C crossing, where a single quad's sourcing end was 113 nA. Three copies triple both ends and
  gma, and cost 3.7 uA of supply at ff_hot scaled for two units.

## Testbench

The testbench aucgmc/templates/benches/unit.sp.j2 holds one unit and one bias cell, with VREF at
1.35 V, INN at 1.0 V and OUT held at VREF by a source that reads the unit's current. aucgmc/unitbench.py
renders it for one analysis and corner and turns what ngspice prints into figures, and
studies/unit_characterisation.py runs every analysis below, as many at a time as --workers asks,
each in a folder of its own under build/unit/ with one ngspice thread. Mismatch runs use the kit's
mismatch models with seeds 1 to 30 (raw offset), 1 to 10 (offset after auto-zero at the sign-off
corners) or 201 to 230 (offset after auto-zero at the ss, 4.2 V, -40 C crossing). "Scaled" means
that every xhigh_po segment length carries the body temperature factor of the model card, which
ngspice-45 leaves out (aucgmc/segments.py).

Every analysis starts from a supply ramp. A start run of the same deck ramps every source from 0 V
over 50 us with ngspice's optran and runs on to 150 us in steps of at most 0.1 us, and the node
voltages it reaches become the .nodeset of the analysis's own DC solution. The DC solution is taken
from the ramp's state rather than the ramp's own printout, because optran prints the capacitor
currents of its last step into the branch currents (at tt the output current read 89 nA after a
0.1 us step and 293 nA after 0.01 us, against -1.9 nA at DC).

Every state that a run reaches is checked against the rails (aucgmc/state.py). The start state, each
DC solution and each transient end is written out by ngspice (wrnodev), a hold sweep writes every
point, and a run fails when any node lies more than 0.5 V outside 0 V to VDD, naming the farthest
node. Such a state belongs to the solver, not to the circuit: the xhigh_po body resistance falls
across large voltages, so a segment string can run away to kilovolts. A start that ends outside the
rails is therefore run again at 0.05 us and then at 0.025 us, and the run fails only when all three
do. A start that ends inside the rails with node 2 more than 50 mV from INN is not run again,
because the circuit may really hold that state. The analysis fails in the same way when node 2 ends
away from INN at a DC solution or at a transient end, or when gm lies outside half to twice K / R1.

Runs are bounded by counts rather than seconds where ngspice allows it. DC solutions stop on
ngspice's own iteration limits, and each analysis transient stops after twice as many accepted
time points as its length over its largest step, which fails the run with the limit named. optran
has no such limit, so a start run is held only by a guard of 1800 s, far above the longest start
(about 2 min with eight runs on eight cores). The guard's firing fails the run as a hang.

The first step was 0.2 us until this run. At that step seven entries of the 1e4a513 run failed: five
starts ended outside the rails (node 2 at 4.94, 4.77, 4.41 or -0.48 V, with the Miller string's
inner node at -138 kV in one of them), and two tt starts of the signal-mode gm step (seeds 3 and 7,
hold node at 1.488 and 1.535 V) gave no result within 900 s. Run alone, the seed 3 start still had
no result after 5.5 min at 0.2 us and finished in 42 s at 0.1 us and 49 s at 0.05 us. All seven
entries solve with the present start, none with a retry (build/probe/seven, outside the study).

We also tried a start that a count bounds, a plain transient of 150 us with every source a linear
ramp and ngspice's `stop after` on the accepted time points. It reached the circuit's state in the
five cases that optran had left outside the rails, but on the seed 3 and 7 decks, and on the
nominal tt gm deck, it advanced in steps of 0.4 to 6 ns while VDD passed 0.15 to 0.5 V. There it
took 36 Newton iterations per point (401 accepted and 128 rejected points to 4.5 us, 96 s). Steps of
0.1 and 0.05 us, gear integration, itl4 = 100, trtol = 1000, reltol = 0.01, a cosine ramp, a 5 us
ramp and inputs held at their levels while only the supplies ramp did not remove it, so it was not
taken.

The hand-over pairs run one unit twice at the same input with OUT at VREF: once going live (S_rd and
S_r1 open, S_r2 closes at 1 us with 5 ns edges) and once going to auto-zero. The figure is the
excess of the summed output current over its final value, integrated from the edge to 40 us, which
is the charge that a hand-over of two matched units leaves on OUT. For two first-order responses it
is I (tau_fall - tau_rise), the hand check in the table. Each run must have settled to 1 % of its
step over the last fifth of the record.

Every figure below comes from one run of `python studies/unit_characterisation.py --workers 7` on
the schematic of commit b99b932 (build/unit/results.json, tables in build/unit/report.md), unless
the text names another run. The third copy of the quad changes the mismatch draw, so seed
numbers do not compare with earlier runs.

## Results

### Failed runs

None of the run's 364 entries failed, and none of its 658 start runs needed a retry. The seven
entries that had failed at 1e4a513 (see "Testbench") are part of the run again and all solved.

### Hand-over pairs (F1)

One unit goes live in one run and to auto-zero in another, at the same input, with INP at 0 V and
the same step upwards. The last column pair gives node 2's range in each run.

| Case | step (nA) | charge (pC) | rise, fall alone (pC) | I (tau_fall - tau_rise) (pC) | rise settles (us) | fall settles (us) | node 2 in the rise (V) | node 2 in the fall (V) |
|---|---|---|---|---|---|---|---|---|
| tt_g0_inn1_dv-1 | 675 | -0.003 | -0.58, 0.58 | -0.115 | 3.58 | 3.90 | 0.93 to 1.07 | 0.94 to 1.12 |
| tt_g0_inn1_dv+1 | -677 | -0.003 | 0.43, -0.44 | -0.045 | 3.44 | 3.31 | 0.93 to 1.11 | 0.94 to 1.09 |
| tt_g0_inn1.7_dv-1.7 | 1146 | 0.004 | -1.24, 1.24 | -0.589 | 5.72 | 4.49 | 1.66 to 1.70 | 1.69 to 1.78 |
| tt_g0_inn1.7_dv+1.6 | -1084 | 0.001 | 0.66, -0.66 | -0.084 | 3.42 | 3.18 | 1.68 to 1.77 | 1.66 to 1.71 |
| tt_g64_inn1_dv-1 | 1274 | -0.005 | -1.09, 1.09 | -0.215 | 3.67 | 3.87 | 0.93 to 1.07 | 0.94 to 1.12 |
| tt_g64_inn1_dv+1 | -1278 | -0.005 | 0.82, -0.83 | -0.082 | 3.41 | 3.29 | 0.93 to 1.11 | 0.94 to 1.09 |
| tt_g64_inn1.7_dv-1.7 | 2165 | 0.007 | -2.34, 2.35 | -1.118 | 5.77 | 4.47 | 1.66 to 1.70 | 1.69 to 1.78 |
| tt_g64_inn1.7_dv+1.6 | -2048 | 0.002 | 1.25, -1.25 | -0.153 | 3.40 | 3.17 | 1.68 to 1.77 | 1.66 to 1.71 |
| ss_cold_g0_inn1_dv-1 | 587 | -0.000 | -0.71, 0.71 | -0.267 | 5.87 | 4.84 | 0.95 to 1.03 | 0.96 to 1.09 |
| ss_cold_g0_inn1_dv+1 | -589 | -0.001 | 0.45, -0.45 | -0.066 | 3.85 | 2.35 | 0.95 to 1.08 | 0.95 to 1.06 |
| ss_cold_g0_inn1.1_dv-1.1 | 645 | 0.000 | -0.82, 0.82 | -0.367 | 6.52 | 4.99 | 1.05 to 1.13 | 1.07 to 1.19 |
| ss_cold_g0_inn1.1_dv+1.1 | -648 | -0.000 | 0.49, -0.49 | -0.076 | 3.84 | 2.37 | 1.05 to 1.18 | 1.05 to 1.15 |
| ss_cold_g64_inn1_dv-1 | 1108 | -0.001 | -1.33, 1.33 | -0.509 | 5.90 | 4.83 | 0.95 to 1.03 | 0.96 to 1.09 |
| ss_cold_g64_inn1_dv+1 | -1112 | -0.002 | 0.85, -0.85 | -0.123 | 3.83 | 2.30 | 0.95 to 1.08 | 0.95 to 1.06 |
| ss_cold_g64_inn1.1_dv-1.1 | 1219 | 0.001 | -1.55, 1.55 | -0.699 | 6.55 | 4.98 | 1.05 to 1.13 | 1.07 to 1.19 |
| ss_cold_g64_inn1.1_dv+1.1 | -1224 | -0.000 | 0.92, -0.92 | -0.142 | 3.82 | 2.32 | 1.05 to 1.18 | 1.05 to 1.15 |
| ff_hot_g0_inn1_dv-1 | 794 | -0.005 | -0.52, 0.52 | -0.059 | 3.08 | 3.35 | 0.92 to 1.09 | 0.93 to 1.16 |
| ff_hot_g0_inn1_dv+1 | -795 | -0.005 | 0.44, -0.44 | -0.031 | 3.72 | 3.14 | 0.92 to 1.13 | 0.93 to 1.11 |
| ff_hot_g0_inn2.6_dv-2.6 | 2062 | 0.022 | -1.93, 1.95 | -0.734 | 4.96 | 6.08 | 2.51 to 2.62 | 2.47 to 2.71 |
| ff_hot_g0_inn2.6_dv+1.6 | -1274 | 0.002 | 0.68, -0.68 | -0.058 | 3.94 | 3.12 | 2.59 to 2.64 | 2.55 to 2.63 |
| ff_hot_g64_inn1_dv-1 | 1499 | -0.009 | -0.99, 0.98 | -0.109 | 3.10 | 3.31 | 0.92 to 1.09 | 0.93 to 1.16 |
| ff_hot_g64_inn1_dv+1 | -1502 | -0.009 | 0.82, -0.83 | -0.055 | 3.72 | 3.09 | 0.92 to 1.13 | 0.93 to 1.11 |
| ff_hot_g64_inn2.6_dv-2.6 | 3895 | 0.042 | -3.65, 3.69 | -1.386 | 5.05 | 6.07 | 2.51 to 2.62 | 2.48 to 2.71 |
| ff_hot_g64_inn2.6_dv+1.6 | -2407 | 0.004 | 1.28, -1.28 | -0.102 | 3.92 | 3.08 | 2.59 to 2.64 | 2.55 to 2.63 |
| ss_cold_4v2_g0_inn1_dv-1 | 590 | -0.005 | -0.40, 0.40 | -0.049 | 2.24 | 3.50 | 0.91 to 1.11 | 0.92 to 1.16 |
| ss_cold_4v2_g0_inn1_dv+1 | -595 | -0.005 | 0.34, -0.34 | -0.026 | 3.22 | 3.14 | 0.91 to 1.14 | 0.92 to 1.13 |
| ss_cold_4v2_g0_inn2.6_dv-2.6 | 1529 | 0.017 | -1.50, 1.52 | -0.672 | 5.67 | 6.22 | 2.50 to 2.63 | 2.56 to 2.67 |
| ss_cold_4v2_g0_inn2.6_dv+1.6 | -955 | 0.002 | 0.53, -0.52 | -0.052 | 3.24 | 3.06 | 2.59 to 2.63 | 2.55 to 2.62 |
| ss_cold_4v2_g64_inn1_dv-1 | 1114 | -0.009 | -0.76, 0.75 | -0.090 | 2.19 | 3.47 | 0.91 to 1.11 | 0.92 to 1.16 |
| ss_cold_4v2_g64_inn1_dv+1 | -1123 | -0.009 | 0.64, -0.65 | -0.048 | 3.20 | 3.12 | 0.91 to 1.14 | 0.92 to 1.13 |
| ss_cold_4v2_g64_inn2.6_dv-2.6 | 2888 | 0.032 | -2.83, 2.86 | -1.266 | 5.70 | 6.21 | 2.50 to 2.63 | 2.56 to 2.67 |
| ss_cold_4v2_g64_inn2.6_dv+1.6 | -1804 | 0.004 | 0.99, -0.99 | -0.095 | 3.22 | 3.04 | 2.59 to 2.63 | 2.55 to 2.62 |

Every case is within 0.042 pC, against the 0.1 pC (4.8 mV on 21 pF) that the glitch budget allows
the crossover term, and both runs settle to 1 % within 6.6 us, before step 4 at 8 us. At ss_cold
the largest case reads 0.001 pC with the rise settled in 6.55 us (g = 64, INN = 1.1 V, INP = 0 V).
The largest charge is 0.042 pC at ff_hot with g = 64, INN = 2.6 V and INP = 0 V, where the step is
3.9 uA. Node 2 stays within 0.13 V of INN in every run. The wider aux path moved no case by more
than 2 fC against the run at 1e4a513. Each run alone carries -3.65 to +3.69 pC, so the figure is a
near cancellation of two matched responses, and a mismatch between the two units of a filter will
leave part of it. The hand value I (tau_fall - tau_rise) from the 1/e and 1/e2 crossings of each run
has the same order as the run's own charge but is up to 1.4 pC where the sum reads 0.04 pC, because
neither response is first order: both show a fast part and a slow tail from the gate line. The
hand formula itself is checked against two exact first-order responses in tests/test_unitbench.py,
to 1 %.

### Attempts at the largest hand-over (F1)

Each attempt below was run with a copy of the pair measurement on its own branch of the unit, on the
bench as it stood at 9eeb6d1 (DC start with set start points), at ss_cold with g = 0 and 64, INN =
1.0 V and 1.1 V and INP - INN = -INN and +INN, and the kept ones also at tt and ff_hot. Charge is the
summed figure defined above, settling is to 1 % of the step. The baseline figures at the first line
are from the ramped bench.

| Attempt | Change | Result |
|---|---|---|
| baseline, 9eeb6d1 | | ss_cold, g = 0, INN = 1.0 V, INP = 0 V: -0.157 pC, the rise settles in 23.3 us and the fall in 16.7 us; -0.299 pC at g = 64; two INN = 1.1 V cases ended the ramp at a false state with the 1 us ramp step |
| 1 | standing current from one 2/8 pfet on PA into node 2 and one 2/8 nfet on NA out of REF | at most 0.005 pC at ss_cold, but the output current at INP = INN moved to -32, -45 and -16 nA at tt, ss_cold and ff_hot, because the REF sink ran at 0.38 V of drain voltage against 1.08 V for its diode; not kept |
| 2 | standing current from six more outputs of the I3 mirror, six NA units out of REF at REF's voltage | at most 0.005 pC at every ss_cold case, the output current at INP = INN within 2.7 nA, supply +2.06 uA; but the rise at INP = 0 V settled in 10.2 to 11.2 us, and at tt with INN = 1.7 V and ff_hot with INN = 2.6 V the fall still took REF up, 0.35 to 3.4 pC; kept |
| 3 | Rz of A1 from 6 to 12, 18, 24 and 36 segments | Rz = 24 kept MX on at every ss_cold case (at most 0.001 pC, the slowest rise 8.8 us), but at tt with INN = 1.7 V MX still cut off (-1.08 pC, 23 us); not kept |
| 4 | Rz = 24 and an NMOS clamp on MX's gate, biased by a replica of the clamp and MX stacked on REF | with PA and NA feeds the output current at INP = INN moved by up to -70 nA; fed from NA alone it held the rise at tt with INN = 1.7 V, but one tt run solved at a false state with node 2 at 4.1 V; not kept |
| 5 | M1 loop: I3 from 6 to 9 units with Cc of four units | REF held, the fall settled in 3.4 us, but +2.06 uA and 4.4 nA of output current at INP = INN at ss_cold; not kept |
| 6 | M1 loop: two or three units on REF, Cc of six or four units | three units on REF alone slowed the fall to 6.5 us; Cc of four units alone rang until 14.5 us; Cc of four with two units on REF settled every fall within 4.6 us at ss_cold and added no current; kept |
| 7 | attempts 2 and 6 together, the unit as built | every case of the study within 0.04 pC and settled within 6.6 us, below |

Attempts 2 and 3 each removed MX's cut-off at ss_cold alone, and the fall at high INN needed the M1
loop change of attempt 6 in either case. Attempt 6 alone made the pair worse at INP = 0 V (-1.0 pC),
because the baseline's -0.157 pC was the sum of -1.97 pC going live and +1.81 pC going to auto-zero,
and a faster fall no longer masked the slow rise.

### Attempts at the crossing offset

The static offset after auto-zero at the ss, 4.2 V, -40 C crossing, seeds 201 to 230.

| Attempt | Change | g = 127 | g = 64 |
|---|---|---|---|
| baseline, 9eeb6d1 | | 26 solved, 5 over 1 mV, worst -1.76 mV from -79.5 mV raw | not run |
| 1 | 8 segments between the VCP diode and VCP | 28 solved, none over, worst -0.573 mV (seed 212, -74.0 mV raw); Ro of both banks 249 MOhm against 98 MOhm | 25 solved, none over, worst -0.310 mV |
| 2 | 8 segments from VDD to the VCP diode's source | 27 solved, none over, worst -0.474 mV (seed 212, -74.0 mV raw) | stopped after 4 samples |
| 3 | attempt 2 with the F1 changes, at 1e4a513 | 28 solved, one over, worst -1.149 mV (seed 212, -112.6 mV raw) | 28 solved, none over, worst -0.676 mV |
| 4 | attempt 3 with the aux path three times wider, the unit as built | the run below | the run below |

Attempts 1 and 2 ran on the DC-start bench of 9eeb6d1, and their unsolved samples were false DC
points. The limit came from Ro and not from gma. Moving OUT from 1.25 V to 1.45 V showed that one
device carried most of the change, the b5 cascode of the source bank (pfet 0.89 x 1 um), with 2.1 nA
of impact ionisation current that moved by 1.4 nA per 0.2 V, while every other cascode carried about
0.1 pA. The bank layout is drawn, so the bias was changed rather than the bank. A bank whose b5
cascode leaves that width would be the cleaner fix when the layout is next opened.

### Transconductance and sign

gm is -dI_out / d(INP - INN) from INP = INN -+ 20 mV at the hold node held at VREF, so a positive
figure is the inverting sense of the filter.

| Corner | R1 | gm(0) uS | gm(64) uS | gm(127) uS | gm(64) / (K / R1) | I_out at INP = INN, g = 64 (nA) |
|---|---|---|---|---|---|---|
| tt | as simulated | 0.6754 | 1.276 | 1.868 | 1.0017 | -3.76 |
| tt | scaled | 0.6787 | 1.282 | 1.877 | 1.0017 | -3.73 |
| ss_cold | as simulated | 0.5876 | 1.11 | 1.625 | 1.0021 | 1.11 |
| ss_cold | scaled | 0.4979 | 0.9404 | 1.377 | 1.0029 | 0.192 |
| ff_hot | as simulated | 0.7942 | 1.5 | 2.198 | 1.0009 | -2.89 |
| ff_hot | scaled | 0.998 | 1.885 | 2.761 | 1.0005 | -0.328 |

K / R1 is the hand value with R1 taken from the model card for 54 segments at the corner. The mirror
ratio error against it is at most 0.3 % at every corner and code. The standing current does not
change gm.

### Aux range against the raw spread (G2)

The raw output current is taken with auto-zero off, the hold node at VREF and INP = INN, over seeds 1
to 30 at g = 64. The aux ends come from a DC sweep of a- from 0 V to VDD in 50 mV steps at g = 64
and INP = INN, and the margin is the smaller end by magnitude over the 3 sigma raw current. No raw
run and no sweep point failed, and the sweeps dropped no point.

| Entry | 3 sigma raw (nA) | I_out at a- = 0 (nA) | I_out at a- = VDD (nA) | smaller end / 3 sigma | zero at a- (V) | gma (uS) |
|---|---|---|---|---|---|---|
| tt | 184.2 | 494.6 | -609.1 | 2.69 | 1.346 | 0.922 |
| ss_cold | 180.7 | 364.6 | -431.6 | 2.02 | 1.351 | 0.963 |
| ss_cold, scaled | 163.3 | 322.6 | -365.2 | 1.98 | 1.350 | 0.999 |
| ff_hot, scaled | 208.8 | 682.5 | -1022.5 | 3.27 | 1.350 | 0.752 |
| ss_cold_4v2 | 202.0 | 364.3 | -494.8 | 1.80 | 1.328 | 0.893 |

The smallest margin is 1.80 at the ss, 4.2 V, -40 C crossing, above the 1.5 that the unit is held
to. The sweeps of tt and ff_hot with scaled and unscaled segments read 496 and -612 nA at tt
scaled, and 639 and -811 nA at ff_hot as simulated. The current keeps its correcting sense at both
ends at every entry.

### Attempts at the aux range (G2)

| Attempt | Change | 3 sigma raw (nA): tt, ss_cold, ss_cold scaled, ff_hot scaled, ss_cold_4v2 | Smaller aux end (nA), same order | Smallest margin |
|---|---|---|---|---|
| baseline, d8f0e0f | | 160.8, 161.2, 146.0, 180.1, 178.9 | 165.4, 126.0, 111.0, 228.6, 112.6 | 0.63 at ss_cold_4v2 |
| 1 | standing-current source and sink at four times their area, as series pairs of twice the width | 142.7, 150.5, 134.7, 156.9, 159.6 | the sweep never crossed zero | not kept |
| 2 | aux path three times wider | 184.2, 180.7, 163.3, 208.8, 202.0 | 494.6, 364.6, 322.6, 682.5, 364.3 | 1.80 at ss_cold_4v2, kept |
| 3 | two quads with their own tails, and three standing-current units in place of six | 127.9, 127.2, 115.1, 143.3, 140.5 | 327, 240, 212, 453, 236 | 1.68 at ss_cold_4v2, not taken in this run |

The baseline and attempt 1 ran on the bench with the 0.2 us start. Attempt 1 gives the standing
current's share of the spread. With the spread of its source and sink halved, the tt spread fell
from 160.8 to 142.7 nA, so about 86 nA of the 161 nA at 3 sigma comes from the standing current.
But the series pairs carry less current than the single devices that they mirror, so the output
current at INP = INN moved to 555 nA at tt and the hold sweep could no longer cancel it. A third
copy of the quad adds its own mismatch, which widened the spread by about a tenth, and triples both
ends and gma.

Attempt 3 ran on a branch of the unit (try-aux at e5a2391) with the 0.2 us start, and its failed
starts were run again at 0.1 us. Halving Is cuts the standing current's share of the spread, and
two quads cover the rest. Its hand-over pairs stayed within 0.037 pC and settled within 6.34 us,
its crossing offset at g = 127 was within 1 mV at 30 of 30 samples (worst -0.256 mV), and two units
with the bias cell drew 54.5 uA at ff_hot scaled, 2.9 uA less than the unit as built. It came after
the run below had started, so it is the first candidate when the supply is cut.

### Offset after auto-zero

A static figure: the hold voltage that the auto-zero loop settles to at DC, held in signal mode with
OUT at VREF, and the output current left there referred to the input. Seeds 1 to 10 at the sign-off
corners, 201 to 230 at the ss, 4.2 V, -40 C crossing (ss_cold_4v2).

| Corner | Code | nominal (mV) | samples | over 1 mV | worst sample (mV) | raw, worst sample (mV) | hold, lowest (V) |
|---|---|---|---|---|---|---|---|
| tt | 64 | -0.008 | 10 of 10 | 0 | 0.112 (seed 7) | 104.7 (seed 1) | 1.276 |
| tt | 127 | -0.009 | 10 of 10 | 0 | 0.122 (seed 7) | 105.5 (seed 1) | 1.273 |
| ss_cold | 64 | -0.002 | 10 of 10 | 0 | 0.096 (seed 7) | 124.6 (seed 1) | 1.284 |
| ss_cold | 127 | -0.002 | 10 of 10 | 0 | 0.105 (seed 7) | 125.7 (seed 1) | 1.282 |
| ff_hot | 64 | -0.005 | 10 of 10 | 0 | 0.190 (seed 7) | 81.4 (seed 1) | 1.253 |
| ff_hot | 127 | -0.007 | 10 of 10 | 0 | 0.195 (seed 7) | 81.8 (seed 1) | 1.248 |
| ss_cold_4v2 | 64 | -0.050 | 30 of 30 | 0 | -0.236 (seed 204) | -152.4 (seed 204) | 1.219 |
| ss_cold_4v2 | 127 | -0.064 | 30 of 30 | 0 | -0.321 (seed 204) | -149.6 (seed 204) | 1.221 |

Every sample solved, and every one is within the 1 mV limit. At the crossing the worst sample is
-0.321 mV at g = 127 and -0.236 mV at g = 64 (seed 204, raw offset about -150 mV), so the residual is
about 2 uV per mV of raw offset, against 10 uV at 1e4a513. The tripled gma accounts for most of
the change. At the sign-off corners no sample exceeds 0.195 mV.

### Auto-zero settling

The unit in auto-zero at g = 0 and 127. "Settled" starts from the hold voltage of the DC solution,
with the unit output at VREF - 0.52 V when S1 closes at 1 us. "Empty" holds the hold node at 0 V by
a bench switch that opens at 1 us. Settling is to 1 mV of the final hold voltage.

| Run | final (V) | before (V) | settles (us) | tau (us) | largest excursion (mV) |
|---|---|---|---|---|---|
| tt_g0_settled | 1.3456 | 1.3456 | 0 | | 0.952 |
| tt_g0_empty | 1.3456 | 0.0014 | 56.9 | 5.28 | 1.34e+03 |
| tt_g127_settled | 1.3451 | 1.3451 | 1.34 | | 1.95 |
| tt_g127_empty | 1.3451 | 0.0036 | 11 | 1.82 | 1.34e+03 |
| ss_cold_g0_settled | 1.3512 | 1.3512 | 0 | | 0.929 |
| ss_cold_g0_empty | 1.3512 | 0.0009 | 72.6 | 7.72 | 1.35e+03 |
| ss_cold_g127_settled | 1.3513 | 1.3513 | 1.52 | | 1.86 |
| ss_cold_g127_empty | 1.3513 | 0.0024 | 20.4 | 2.75 | 1.35e+03 |
| ff_hot_g0_settled | 1.3463 | 1.3463 | 0 | | 0.979 |
| ff_hot_g0_empty | 1.3463 | 0.0023 | 48.9 | 4.21 | 1.34e+03 |
| ff_hot_g127_settled | 1.3450 | 1.3450 | 1.38 | | 2.39 |
| ff_hot_g127_empty | 1.3450 | 0.0057 | 13.2 | 1.29 | 1.34e+03 |

Every case settles inside one 0.5 ms half period, the slowest in 219 us (ss_cold, g = 0, empty).

### Current step at +-0.5 V (DR2)

The unit starts in auto-zero with INP - INN = +-0.5 V at g = 64, and at 1 us node r moves from INN
to node 2.

| Run | step (nA) | tau (ns) | settles to 1 % (us) |
|---|---|---|---|
| tt_up | -638 | 204 | 3.47 |
| tt_down | 637 | 308 | 3.51 |
| ss_cold_up | -555 | 257 | 3.91 |
| ss_cold_down | 554 | 481 | 4.32 |
| ff_hot_up | -751 | 166 | 3.13 |
| ff_hot_down | 750 | 217 | 3.19 |

Against the 1c1aac6 run (time constants of 586 to 1364 ns, settled in 3.8 to 7.2 us), every step now
settles within 4.4 us.

### Output resistance and Cpar

| Figure | Run | Value |
|---|---|---|
| Ro of both banks, g = 64 | ff_hot, scaled, OUT at VREF -+ 0.1 V | 0.435 GOhm |
| Ro of both banks, g = 127 | same | 0.281 GOhm |
| Cpar of the unit output, S1 and S_out open | tt / ss_cold / ff_hot, AC at 100 kHz, output at VREF - 0.5 V | 13.8 fF / 12.5 fF / 18.8 fF |

Ro at the crossing was measured only in the VCP attempt above (249 MOhm at g = 127, from 98 MOhm).
Cpar comes from the schematic devices alone, and the wiring comes with the layout.

### Supply at g = 127

Per unit, from the drain currents of the devices that carry each item. "Scaled" (tscale) is the
silicon figure that the plan's budget uses. The standing current is not itemised, so it sits in
"unit, not itemised" with the bit 0 dump halves and the selectors.

| Item | tt | tt_tscale | ss_cold | ss_cold_tscale | ff_hot | ff_hot_tscale |
|---|---|---|---|---|---|---|
| source bank, K(127) Ib | 4.15 | 4.17 | 2.61 | 2.23 | 6.83 | 8.44 |
| node 2 source and source-bank reference | 1.5 | 1.51 | 0.946 | 0.808 | 2.47 | 3.05 |
| A1 | 0.63 | 0.633 | 0.56 | 0.471 | 0.719 | 0.919 |
| M3 and M4 | 5.18 | 5.21 | 4.56 | 3.83 | 5.99 | 7.65 |
| aux quad sources | 1.62 | 1.62 | 1.15 | 0.97 | 2.17 | 2.74 |
| unit, all of VDD | 13.9 | 14 | 10.5 | 8.89 | 19.2 | 24.1 |
| unit, not itemised | 0.823 | 0.827 | 0.68 | 0.571 | 1.02 | 1.3 |
| bias cell | 5.43 | 5.46 | 4.27 | 3.61 | 7.31 | 9.18 |
| two units and the bias cell | 33.2 | 33.4 | 25.3 | 21.4 | 45.7 | 57.4 |
| M4 gm (uS) | 76.2 | 76.5 | 88.1 | 75 | 65 | 81.1 |

Two units and the bias cell draw 57.4 uA at ff_hot with scaled segments, 3.7 uA more than at
1e4a513, which is the wider aux path of two units (2.74 uA per unit against 0.91 uA). That is 2.6 uA
under the 60 uA limit and past the 52 uA at which the plan starts its cut order, and the clock
generator and the code drivers are not in it yet. The cuts proposed at 1c1aac6 (one Ia branch for
VCN and VB3, the PB and VCP branches at half of Ib, I4 by a third) were not simulated.

## Budgets against the plan

- Hand-over glitch. The crossover and switch-charge term, measured as the pair above, is at most
  0.042 pC at any corner, code and input of the port range, 2.0 mV on 21 pF, against the plan's
  1.6 mV estimate at mid-scale. Charge sharing (Cpar 14 to 19 fF from the devices) and the
  mismatch between two units are not in it, and the pingpong bench measures the real figure.
- Offset. The static residual is at most 0.195 mV over ten samples at tt, ss_cold and ff_hot, and
  at most 0.321 mV over 30 samples at the crossing. S1's injection, R1 against R1' and the hold
  droop need the pingpong bench.
- Gain. gm(64) is within 0.3 % of K / R1 at every corner, and Ro of 0.435 GOhm at ff_hot against
  R(128) of 5.3 MOhm gives 1.2 %.
- Supply. 57.4 uA at ff_hot scaled for two units and the bias cell, as above.

## Not done

- The supply of two units and the bias cell is 57.4 uA at ff_hot scaled, 2.6 uA under the limit
  before the clock generator and the code drivers. The cut order was not simulated. Attempt 3 of
  the aux range (two quads, three standing units) draws 54.5 uA with a margin of 1.68, but its
  offset at the sign-off corners, Ro, Cpar and the current step were not run.
- The start run is held by a wall-clock guard of 1800 s, not by a count, because optran has no
  limit of its own and the count-bounded transient that we tried crawled at low VDD ("Testbench").
- No layout of the unit. Both banks and one quad are drawn cells, simulated here on their
  schematics, and the unit's aux path is three quads.
- Ro at ss_cold and at the crossing with the unit as built, the switch-charge and hold-droop terms,
  and the crossings other than ss_cold_4v2 were not part of this run. A1's phase margin with the
  standing current was judged from the step responses only, with no AC run.
