# Filter

The filter gmc_lpf is the ping-pong auto-zeroed first-order Gm-C low-pass of "A Continuous,
Low-Glitch, Low-Offset, Programmable Gain and Bandwidth Gm-C Filter" (section II), built around two
units of doc/unit_characterisation.md on one bias cell. It is a schematic so far. aucgmc/filter.py
renders it from aucgmc/params/gmc_lpf.toml and the templates in aucgmc/templates/filter/, with the
units and the bias cell, into views/gmc_lpf.spice, which sign-off holds equal to the build.

    OUT = VREF - G * (INP - INN) / (1 + s R(b) C),   G = K(g) R(b) / R1

INP and INN take the buck's sense voltage, across a sense resistor or across the inductor's DCR
through its RC network, with INN from 0.8 V to VDD - 1.6 V. The offset figures are read with a DC
input. INP is not to be driven from the switch node, which the reference does (section IV, Table 2:
Vin+ rail to rail) and the plan leaves to a later study: in review runs of this schematic outside
the project's benches, a 0 to VDD square wave on INP at 100 kHz to 1 MHz, averaging INN, was seen
failing the 1 mV offset limit on the output's average, through the unit's large-signal transfer (the
bow in gm of "Linearity"). The same runs kept the average within 0.006 mV at tt, ss_cold and ff_hot
for a +-10 mV, 1 MHz triangle around zero with INN at 1.0 V, as the inductor's ripple gives across a
sense resistor.

## Circuit

| Block | Contents |
|---|---|
| units A and B | gmc_unit twice, each with its own hold node, output and switch signals (live, az, s1on, sout and their complements, suffix _a or _b) |
| bias | one gmc_bias for both units |
| R(b) | 14 fixed segments from OUT, then bit groups of 128, 64 ... 1 segments down to VREF; bit i's group is shorted by a 10/0.5 um transmission gate when the bit is 0 |
| C | 20 cap_mim_m3_1 units of 22.21 um, top plate on OUT and bottom plate on VREF |
| clock generator | an input buffer and four delays in one chain, each a segment string into nfet and pfet gate capacitance read by two inverters; the step 4 and step 5 delays are read by an inverter of L = 8 um; transmission-gate muxes make the S1 and S_out signals |
| code drivers | two inverters per bit; G goes to both units' selectors, B gives BN, which closes the bit's gate, and BP |

Every element is a kit device: g5v0d10v5 transistors, res_xhigh_po_0p69 strings and cap_mim_m3_1
units. The bench adds its sources, the 1 pF load on OUT and ideal switches of its own only.

### Clock sequence

CLK high makes unit A live and unit B auto-zero. Each edge runs the five steps of the plan, with A
coming in on the rising edge and B on the falling one. One signal, the output of the step 3 delay,
turns one unit live and the other to auto-zero, so the two happen at one instant. Because the
delays are one chain, the steps keep their order at every corner.

| Step | Action | Signal |
|---|---|---|
| 1 | S1 of the incoming unit opens | s1on falls |
| 2 | S_out of the incoming unit closes | sout rises |
| 3 | the incoming unit goes live, the outgoing one to auto-zero | live and az change |
| 4 | S_out of the outgoing unit opens | sout falls |
| 5 | S1 of the outgoing unit closes | s1on rises |

Delays after the CLK edge from `python studies/filter_clock.py` (the clock generator alone, 1 kHz,
trtol = 1), for unit A coming in on the rising edge and unit B on the falling one, in us:

| Corner | Step 1 | Step 2 | Step 3 | Step 4 | Step 5 |
|---|---|---|---|---|---|
| tt | 0.005 / 0.006 | 0.056 / 0.059 | 0.108 / 0.113 | 9.38 / 8.74 | 9.50 / 8.85 |
| ss_cold | 0.006 / 0.006 | 0.059 / 0.064 | 0.114 / 0.123 | 9.76 / 9.68 | 9.89 / 9.81 |
| ff_hot | 0.005 / 0.005 | 0.053 / 0.052 | 0.101 / 0.098 | 8.60 / 7.68 | 8.72 / 7.78 |
| ss_cold, scaled segments | 0.006 / 0.006 | 0.069 / 0.074 | 0.134 / 0.144 | 11.49 / 11.43 | 11.65 / 11.59 |
| ff_hot, scaled segments | 0.005 / 0.005 | 0.043 / 0.043 | 0.082 / 0.080 | 6.84 / 6.10 | 6.94 / 6.19 |

Step 4 comes 0.6 to 0.9 us earlier after the falling edge, because the long inverter on the step 4
node switches below half of VDD. With the silicon temperature coefficient at ff_hot, step 4 comes
6.1 us after the falling edge, against the 6.6 us within which every hand-over pair of the unit
study settled to 1 % at any corner (doc/unit_characterisation.md). Those pairs settled faster at
ff_hot than at ss_cold, but the margin at ff_hot with scaled segments has not been measured on the
filter.

The S1 and S_out signals were first drawn as NOR and NAND gates. The node between the two series
devices of such a gate floats while both are off, and at ff_hot it was driven by channel charge to
-4.4 V and +41.7 V, because the schematic's devices carry no junction capacitance. Transmission-gate
muxes drive every node of the logic at all times, and no node of the clock generator leaves the
rails now.

### Supply of the clock generator

The clock generator alone draws 0.041 uA on average at tt, 0.017 uA at ss_cold and 0.128 uA at
ff_hot (0.112 uA with scaled segments), of which 0.019 uA at ff_hot is static, in the same run of
studies/filter_clock.py. The long inverters on the step 4 and step 5 nodes hold the shoot-through
of the slow RC nodes to that, inside the budget's 0.5 uA static and 0.5 uA dynamic lines.

## Simulation view of the segment strings

Each string of segments is simulated as one res_xhigh_po_0p69 device whose body has the nominal
resistance of the whole string, heads included (segments.string_netlist with merged). LVS merges
series resistors and does not compare resistor bodies, so the layout keeps its segments. Each
segment was a voltage-dependent resistor whose expression ngspice evaluates on every iteration, and
the 662 segments of the filter took about 13 of the 15 ms of one iteration. Merged, the filter
simulates three to four times faster.

The merged device carries the body's voltage coefficient at the field of the whole string, which is
each segment's field, and its substrate coefficient at the voltage of its low end rather than at each
segment's own. Against the segmented string of 54 (tests/test_filter.py) it is within 0.014 % at
tt, 0.030 % at ss_cold and 0.063 % at ff_hot. studies/filter_merged.py runs the step and supply benches at tt with both forms.

## Benches

The benches are one template, aucgmc/templates/benches/lpf.sp.j2, rendered by aucgmc/filterbench.py
into build/bench/lpf_*.sp. Each deck writes its start state, its last state and a record of OUT,
INP, INN, VREF, CLK, node 2 and the hold node of both units and the VDD current, and the post step
(`python -m aucgmc.filterbench post`) reads them and prints the figures.

| Bench | Codes | Figures |
|---|---|---|
| pingpong | g = 64 (pingpong_g0: g = 0), b = 0 | offset_mv of the worse unit, glitch_mv the largest of four hand-overs, glitch_step_v the smallest OUT - VREF across them, gain_a and gain_b |
| offset | g = 64, b = 0 | offset_mv, from the pingpong bench cut after unit A's reading, for offset rows without a glitch row |
| step | g = 64 and 63, b = 0, 255, 128 and a ladder around 5 kHz | bw_fastest_khz (the slower unit at b = 0), bw_slowest_khz (the faster unit at b = 255), gain_mid (the unit farther from 10 V/V), gain_step_vv (the larger step at the carry of g, read at b = 0 and scaled to b = 128), bw_step_hz (the largest step between adjacent ladder codes inside 1 to 5 kHz), and each unit's own figures |
| supply | g = 127, b = 128 | idd_ua, the mean VDD current over one CLK period |
| powerup | g = 64, b = 0 | startup_offset_mv of the worse unit after a power-up with both hold nodes on a rail |
| linearity | g = 64, b = 0 | gm_nonlinearity_db of the worse unit, and each unit's gm and input range within -67 dB |

### Start

Every run starts from a supply ramp. ngspice's optran ramps every source (the deck asks for 40 us)
and runs on to 150 us, with CLK high, so unit B auto-zeroes during the ramp while unit A is live with its hold node
wherever Ch's coupling to VREF left it. The transient then starts from that state. Its state at
1 ns is checked in the deck for a segment string's inner node outside the rails, where the resistor
model's false solutions sit, and the start is run again at a ramp step of 0.5 us and then 0.25 us
while one is (start_retries counts them). The post step then fails the run if any node of the start
state or of the state 0.5 us before the end is more than 0.5 V outside 0 V to VDD, if node 2 of
either unit is more than 50 mV from INN in the start state or at any reading time, or if the record
stops short of its length. A failed run prints no figure.

The truncation error is held to trtol = 1. With ngspice's default of 7, runs at 4.2 V accepted time
steps at clock edges in which an inverter output rose to 15 V and a string's inner node ran to
hundreds of kilovolts. At ss, 4.2 V, -40 C three seeds that failed that way passed at trtol = 1,
with the same offsets within 0.01 mV as at reltol = 1e-4, while trtol = 7 moved the offset of a
seed that passed by 0.63 mV (0.766 against 0.132 mV). The cost is about twice the run time. Gear
integration and looser truncation were measured against this form as cost levers and not kept
(see "CI time"), and a run at reltol = 1e-4 agrees with it within the levers' tolerances.

Note that the last argument of the deck's optran line, the ramp time, did not change the run. With
10, 20 or 40 us there, the offset and powerup benches at tt took the same iterations and gave the
same figures to the printed digit, so the 40 us above is the deck's setting and not a measured ramp.
What optran ramps over has not been looked up in ngspice's source.

### Short forms

All three benches start the same way and stay short by design. Quiet time costs little, because
ngspice's step may reach 5 us there, while each CLK edge costs about 230 time points at trtol = 1, so
the pingpong short form has the six edges that its figures need and reads each offset at the end of a
whole half period. The times below are from the start of the transient.

| Bench | Sequence |
|---|---|
| pingpong | 30 us: B in. 430 to 530 us: B's output at INP = INN, the last 0.1 ms of its half period. 530 us: INP steps by 0.25 V / G(g, 0). 540, 548, 556 us: B's response, extrapolated to its final value. 565 us: A in, 575, 583, 591 us: A's response. 600 us: INP back to INN. 965 to 1065 us: A's output, the last 0.1 ms of its half period. 1065 us: INP set for OUT 0.52 V below VREF from the smaller gain. 1165 us: B in, 1195 us: A in, the glitch of each. 1205 us: INP set for OUT 0.52 V above VREF. 1335 us: B in, 1365 us: A in. 1377 us: end |
| offset | the pingpong sequence to 1070 us, with the edges at 30 and 565 us only |
| step | 20 us: B in at INP - INN = -10 mV, b = 0 and g = 64. 40 us: +10 mV, fc(0). 62 to 302 us: the carry levels, -10 and +10 mV at g = 64 and then at g = 63, 60 us each. 302 us: g = 64 and b = 255, fc(255). 475 us: b = 128, fc(128) and the +10 mV level. 570 us: -10 mV, the -10 mV level. 665 to 1113 us: the band ladder, b = 7, 8, 9, 10, 13, 14, 15, 16, 22, 23, 24, 25, 32 and 33 for 32 us each with INP - INN alternating between +50 and -50 mV, fc of each. 1115 us: A in. Then b = 0, the carry levels, b = 255 and 128 for unit A. 1770 us: end |
| supply | 10 us: B in. 70 us: A in. 130 us: end |
| powerup | The supply ramp with both hold nodes tied to VSS (hold_start = 0) or to VDD (1), released at 2 us. 500 us: B in. 620 to 650 us: INP steps by 0.25 V / G(g, 0), B's gain. 950 to 960 us: B's output at the end of its first live phase. 1000 us: A in. 1106 to 1116 us: A's output, 5 RC at ss_cold into its first live phase. 1116 to 1146 us: the probe step again, A's gain. 1146 us: end |
| linearity | OUT on a 0 V source to VREF, whose current is the output current. 20 us: B in. 60 us: INP from -6 % of VDD up to 106 % and back, 0 V to VDD taking 300 us each way (78 to 378 us up, 414 to 714 us down), unit B's current. 782 us: A in after 762 us of auto-zero, and the same sweep for unit A from 822 us. 1499 us: end |

The offset is read at the end of a half period, as the plan defines it, because the live unit's
output keeps moving after its hand-over. In the long form at tt on seed 7, unit A's output above VREF
fell from 0.157 mV 50 us after A went live to 0.070 mV at the end of its half period, while its hold
node rose by about 0.13 uV/us. A first short form that read the offset 50 us after the hand-over
gave -0.153 mV for unit A where the long form gives -0.076 mV. The present short form reads both
units after 400 us of their half period and agrees with the long form within 0.002 mV on that seed
(tests/test_filter_forms.py).

A level or a time constant comes from three samples Delta apart of a first-order response,
x = (y3 - y2) / (y2 - y1), final = y1 + (y2 - y1) / (1 - x) and tau = -Delta / ln x, so a response
needs no time to settle. A change of code or of the live unit leaves OUT on one pole, so a response
may start from a state that has not settled. fc is 1 / (2 pi tau). The gain is
-dOUT / d(INP - INN) between the two levels at b = 128, and the pingpong gain of a unit is its
output at the probe level against its output at INP = INN. The glitch is the largest deviation of
OUT within 2 us of a hand-over from the line that OUT followed over the 4 us before it. The supply
current is the charge drawn in the 60 us after each edge plus the static current of the last 10 us
of each window times the rest of its half period, over 1 ms. A PWL source with a corner at every
reading time makes each of them a time point. The limit of ngspice's step is 5 us.

The pingpong bench also has a long form for the datasheet, pingpong_long: CLK at 1 kHz, each level
held for a whole half period, and the offset and the gains read from the last 0.1 ms of a half
period. On mismatch seed 7 at tt the two forms agree within 0.0011 mV on both offsets (0.0350 and
-0.0319 mV short, 0.0351 and -0.0308 mV long), within 0.07 mV on each of the four glitches and
within 0.04 % on the gains, in the run of tests/test_filter_forms.py that precedes the commit of this
note. The same run's step bench at tt gave gains of 9.870 and 9.857 V/V against K(64) R(128) / R1 =
9.934 from the segment counts, and fc of 9.83 and 9.84 kHz at b = 0, 0.983 and 0.970 kHz at b = 128
and 0.520 and 0.516 kHz at b = 255 against 9.855, 0.972 and 0.513 kHz from the model card's segment
and MIM unit with the 1 pF load.

### Power-up

The filter promises a valid output two CLK periods plus 5 RC after power-up, and both hold nodes
may start anywhere. The powerup bench holds both ends: hold_start = 0 ties both hold nodes to VSS
through a bench switch during the supply ramp and hold_start = 1 ties them to VDD, and both
switches open at 2 us. A hold node set to VDD without the tie drains through S1's pfet junction
while VDD is still low (the design review, F3), so an untied high start is really a low one. The
post step fails a run whose hold nodes are not within 20 mV of their tie rail when the switches
open, or that has no tie or a tie to both rails.

A first form started from 0 V with uic instead of the tied optran start. It took 715 s at tt, with
1628 time points between 10 and 30 us of the ramp, and was dropped. The short form reads each unit
in its first live phase, earlier than the filter's promise, so it is the harder test (the plan,
section Verification). Unit B is read at the end of its first live phase rather than 5 RC after its
edge, because at that point OUT still carried 0.72 and 0.84 mV at tt of the excursion that unit A
made with its empty hold node. B's probe step ends 350 us before A's auto-zero does. A probe that
ended 10 us before it moved A's stored offset by 0.13 mV at tt and 0.67 mV at ss_cold through the
shared bias, which is a real sensitivity of the auto-zero to the live unit's input that has not been
studied further. The long form, powerup_long, reads unit A two periods plus 5 RC after the ramp and
unit B half a period later.

Whether a hold node can stay away from its auto-zero point after power-up is taken up on one unit
in doc/hold_latch.md. On the present unit all 120 starts of that study settled, the slowest 32.2 us
after release, and the filter rows startup, startup_mc_hot and startup_mc_cold_4v2 hold the whole
filter to 1 mV from both rails.

The rows startup_mc_hot and startup_mc_cold_4v2 run in CI with the other rows, 120 runs in all. In
the eight-core CI run of 31d4884 every run gave a figure, and every tied hold node sat within 20 mV of
its rail at the release.

| Row | Corner | Runs | Largest startup_offset_mv | s per run |
|---|---|---|---|---|
| startup_mc_hot | ff_hot | 30 samples, hold_start 0 and 1 | 0.218 | 61 |
| startup_mc_cold_4v2 | ss, 4.2 V, -40 C | 30 samples, hold_start 0 and 1 | 0.263 | 75 |

These are the figures that the separate configuration of 8b9b48c gave, to the printed digit,
tabulated by `python studies/filter_results.py`.

### Linearity

The linearity bench holds OUT at VREF with a 0 V source, whose current is the live unit's output
current, and ramps INP from 0 V to VDD and back at g = 64 with CLK held, first for unit B and then
for unit A after its own auto-zero. The current at each input is the mean of the rising and the
falling ramp, which takes out the unit's lag behind a 300 us ramp, and each ramp starts and ends 6 %
of VDD past the rails so that the lag has settled to a fixed shift at 0 V and VDD. A ramp that
started at 0 V put a 16 nA (-48 dB) step at its start at tt. gm_nonlinearity_db is the largest
deviation from the least-squares line over the line's own full-scale span, 20 log10, of the worse
unit. The bench also prints each unit's gm, the input at the largest deviation and the widest input
window that stays within -67 dB.

At tt the unit's gm rises smoothly from 1.2715 uA/V at INP = 0 V to 1.2929 uA/V at VDD, a bow with its
largest deviation at VDD, and the window within -67 dB runs from 0 to 2.0 V (0 to 2.48 V of 4.2 V at
ff_hot), in runs of the bench outside sign-off on ee48f64. The output does not clip. One R1 string
alone, from INP to INN = 1.0 V with its body on VSS and swept the same way, gives -71.4 dB, so most
of the bow comes from elsewhere in the unit, and its cause has not been found. At g = 63 the same
run gives -54.3 dB at tt and -48.8 dB at ff_hot, against -57.0 and -56.2 dB at g = 64, which was not
studied further.

tests/test_linearity.py checks the reading against a straight line with a known parabolic bow, whose
deviation is a hand value, and one case runs the bench at tt and holds gm to K(64) / R1 from the
segment counts within 3 %.

### Step resolution

gain_step_vv is the gain step at the mid-scale carry of g, 64 to 63, at b = 128. A change of g alone
moves OUT by the part of the unit's raw imbalance that the held correction no longer matches, about
3 mV at b = 128 at tt, so a first form that read the step from one level at each code gave -0.27 and
0.35 V/V for the two units at tt. The bench therefore takes a low and a high level at each code, in the same order, and
gets the gain at each code from the pair. It does this at b = 0, where a level settles within 60 us,
and scales the relative step to b = 128 with that unit's gain there. The scaling takes the relative
step to be the same at every b. R(b) / R1 does not depend on g, but the output resistance of the two
mirror banks, in parallel with R(b), changes with the set of bit cells that conduct (bits 0 to 5 at
g = 63, bit 6 alone at g = 64) and weighs more against R(128) than against R(0), and the reading at
b = 0 leaves it out. Read at b = 128, the carry step fails 0.075 V/V: a second form of the bench that
took the pairs at b = 128, where the response has 160 us to settle, read up to 0.095 V/V (0.044 to
0.095 V/V over the two units and three corners, in runs outside sign-off while the bench was built
for ee48f64), against 0.053 to 0.070 V/V from the pairs at b = 0. How much of that form's wider
spread is the settling of its extrapolations has not been separated. The row therefore misses 0.075
V/V, and the table below gives the reading at b = 0.

bw_step_hz is the largest fc step between adjacent band codes that both lie inside 1 to 5 kHz. R(b)
and C are shared by both units, so unit B alone runs the ladder. R(b) grows by one segment per
code, so adjacent codes differ by about fc / (15 + b) and the largest step inside the band is at the
lowest code under 5 kHz. The ladder holds that code and its neighbour at every sign-off corner and at
ff_hot with scaled segments: b = 8 and 9 at ss_cold, 14 and 15 at tt, 23 and 24 at ff_hot and 32
and 33 at ff_hot scaled. At ss, 4.2 V, -40 C with scaled segments fc(0) is 6.5 kHz and the
boundary lies at b = 5, below the ladder, so the figure there would be the (7, 8) step, not the
largest. The post step fails a run in which no ladder pair lies inside the band.

Both figures were set once against a hand value or a second simulation. The step bench figures
are from the sign-off runs of the CI run of 8b9b48c:

| Corner | gain_step_vv A / B | Unit bench, gm(63) / gm(64) scaled to b = 128 | K(g) hand LSB, G / 136 | bw_step_hz (pair) | fc(b) / (15 + b) |
|---|---|---|---|---|---|
| tt | 0.0647 / 0.0632 | 0.0621 | 0.0725 | 172.2 (14, 15) | 168.8 |
| ss_cold | 0.0699 / 0.0633 | 0.0662 | 0.0728 | 206.2 (8, 9) | 209.7 |
| ff_hot | 0.0530 / 0.0533 | 0.0523 | 0.0718 | 131.1 (23, 24) | 129.1 |

The second simulation is the unit bench's gm at g = 63 and 64 on one unit, each after its own
auto-zero, with the relative step scaled by the filter's gain at b = 128. The unit bench runs were made
outside sign-off on the unit netlist of ee48f64, which 8b9b48c keeps. It agrees with the step bench
within 6 %. Neither reads the step with R(128) on OUT, so their agreement does not cover the banks'
output resistance against R(b). Both lie 4 to 27 % below the hand LSB of K(g) = (72 + g) / 36, which
is the carry's own error: bit 6 of the mirror banks carries less than one cell more than bits 0 to 5
together. The cause of that error has not been run down.

The same CI run also printed the step figures with INN at 0.8 V and at VDD - 1.6 V. At ss_cold unit
A's carry step read 0.089 and 0.097 V/V there, past 0.075 V/V in the reading at b = 0 as well,
against 0.070 V/V at INN = 1.0 V and 0.059 to 0.063 V/V for unit B, while tt and ff_hot moved by
less than 0.002 V/V. The row gain_step runs at INN = 1.0 V only. Whether unit A's larger step at
ss_cold is the carry itself or an error of the reading has not been found.

bw_step_hz is far from its 32 Hz. At 5 kHz a 32 Hz step needs fc / (15 + b) of 32 Hz, so at least 155
segments in R(b) at the code that gives 5 kHz, while this string has 23 to 47 there. The row stays
pending with its figure, and meeting it needs finer steps in R(b) near the fast end, not a new size.

## Temperature-scaled run

ngspice-45 ignores the xhigh_po tc1 and tc2, so the sign-off corners read R * C and the bias
currents at 27 C. `make scaled` (aucgmc/scaledrun.py) runs the step and supply benches at ss_cold
and ff_hot with every segment's length scaled by the model card's body temperature factor, holds
bw_fastest, bw_slowest and supply to their limits and prints SCALED PASS, OPEN or FAIL as its last
line. A missed figure fails the run unless signoff/pending lists it as scaled:ROW with its figure.
One segment at each corner, with the scale that its step run printed, is set against the model
card's hand value (sheet resistance times L / W times the body factor plus both heads) and fails
beyond 0.2 %. CI runs it beside sign-off.

## Results on the schematic

The figures below are from the sign-off runs of the CI run of 8b9b48c (its spec check), tabulated
by `python studies/filter_results.py`. The eight-core CI run of 31d4884 gave every one of them
again to the printed digit. Every row is also pending as not laid out.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain (gain_mid, V/V) | 9.5 to 10.5 | 9.857 | 9.900 | 9.768 |
| bw_fastest (kHz) | at least 5 | 9.82 | 7.54 | 12.99 |
| bw_slowest (kHz) | at most 1 | 0.518 | 0.401 | 0.696 |
| supply (uA, g = 127) | at most 60 | 33.22 | 25.28 | 45.82 |
| offset (mV) | at most 1 | 0.0048 | 0.0222 | 0.0311 |
| glitch (mV) | at most 10 | 1.96 | 1.87 | 2.59 |
| glitch_step (V) | at least 0.5 | 0.5190 | 0.5155 | 0.5195 |
| startup (mV) | at most 1 | 0.030 | 0.025 | 0.049 |
| glitch_g0, INN 1.0 V / VDD - 1.6 V (mV) | at most 10 | 2.36 / 2.46 | 3.64 / 3.57 | 2.53 / 2.43 |
| glitch_step_g0, INN 1.0 V / VDD - 1.6 V (V) | at least 0.5 | 0.5191 / 0.5196 | 0.5157 / 0.5156 | 0.5194 / 0.5194 |
| gain_inn, INN 0.8 V / VDD - 1.6 V (V/V) | 9.5 to 10.5 | 9.856 / 9.856 | 9.901 / 9.899 | 9.767 / 9.772 |
| offset_inn, INN 0.8 V / VDD - 1.6 V (mV) | at most 1 | 0.0058 / 0.0007 | 0.0208 / 0.0229 | 0.0307 / 0.0243 |
| glitch_inn, INN 0.8 V / VDD - 1.6 V (mV) | at most 10 | 2.11 / 1.99 | 1.89 / 1.80 | 2.63 / 2.51 |
| gm_nonlinearity (dB, stretch) | at most -67 | -57.0 | -59.3 | -56.2 |
| gain_step (V/V, stretch), read at b = 0 and scaled | at most 0.075 | 0.065 | 0.070 | 0.053 |
| bw_step (Hz, stretch) | at most 32 | 172 | 206 | 131 |

gm_nonlinearity, gain_step and bw_step are missed and stay pending with their figures; the table's
gain_step is the reading at b = 0 ("Step resolution"). The scaled run of the same CI run
(`make scaled`) gave bw_fastest 6.389 and 16.34 kHz, bw_slowest 0.3401 and 0.8709 kHz and supply
21.43 and 57.51 uA at ss_cold and ff_hot, all within their limits, and its segment at each corner
equals the model card's 74,605.1 and 37,130.7 Ohm.

The plain rows run at INN = 1.0 V, and inn_high = 0 now puts INN at 0.8 V. The supply at
ff_hot is the sign-off corner's, without the segments' temperature coefficient, and the clock
generator's own share is in "Supply of the clock generator".

| Sample set (30 samples each) | Largest offset (mV) | Largest glitch (mV) | Smallest step (V) |
|---|---|---|---|
| tt (offset_mc, glitch_mc) | 0.131 | 2.31 | 0.5187 |
| ss, 4.2 V, -40 C (offset_mc_cold_4v2, offset form) | 0.330 | | |
| ff_hot, scaled segments (offset_mc_hot, glitch_mc_hot), 29 of 30 | 0.255 | 2.96 | 0.5188 |

The 30 samples of the ss, 4.2 V, -40 C crossing, offset of each unit in mV, from the offset form.
Every one equals, to the printed digit, the offset that the whole pingpong bench gave the same
sample in the CI run of 6d5e4f0, since the two transients are the same up to unit A's reading:

| Samples | Offset A | Offset B |
|---|---|---|
| 1 to 5 | 0.194, -0.081, 0.201, 0.106, 0.122 | -0.010, 0.200, 0.138, 0.199, 0.007 |
| 6 to 10 | -0.059, 0.107, 0.066, 0.202, 0.114 | -0.006, -0.017, -0.050, 0.233, 0.140 |
| 11 to 15 | 0.064, -0.062, 0.025, -0.064, 0.283 | 0.066, -0.045, 0.115, 0.078, 0.106 |
| 16 to 20 | 0.058, 0.302, 0.221, 0.055, 0.177 | 0.218, -0.012, -0.013, 0.044, 0.249 |
| 21 to 25 | 0.169, 0.050, -0.089, 0.330, 0.164 | -0.062, 0.227, 0.255, -0.024, -0.044 |
| 26 to 30 | 0.145, -0.027, -0.060, 0.009, -0.012 | 0.245, -0.061, -0.053, 0.077, 0.239 |

Sample 29 of the ff_hot set with scaled segments gave no figure. Late in its transient the inner node
of unit A's Miller series string stood at -8.4 kV and unit A's node 2 at 5.4 V, a false solution of
the segment model, and the post step's rail check on the last state failed the run. It has its own
pending rows. Two samples that had failed the same way on the bias cell's VCP diode source pass with
the decoupling capacitors on VCP and on that source.

Both faults are caught on the schematic (the sign-off run on the working tree before 6d5e4f0,
without the bias decoupling capacitors): missized_mirror_unit moves unit B's gain to 8.61 V/V at
ss_cold (8.61 to 8.75 V/V over the three corners), and swapped_hold_phases gives offsets of 1.85 to
104.5 mV over the 30 samples at tt. The layout half of missized_mirror_unit comes with the filter's
layout.

## CI time

CI builds the views and then runs `make test`, the prims sign-off, the gmc_lpf sign-off and the
temperature-scaled run side by side (`make -k -j 4 test all`). Every row of the filter runs in it,
the power-up Monte Carlo (startup_mc_hot and startup_mc_cold_4v2) included. signoff takes the cores
that CI may run on, and the scaled run takes as many, so `taskset` narrows both. A filter run holds
about 1.2 GB. Each bench deck saves only the vectors that its control section reads.

### Runs

| Run | Cores | Wall time | Result |
|---|---|---|---|
| .ci/run on a clean clone of 31d4884, empty HOME, idle machine | 8 | 49.1 min | passed: make test 1003 passed in 11.4 min, prims and gmc_lpf OPEN, both faults caught, SCALED PASS |
| the same under `taskset -c 0,1`, stopped at 60 min | 2 | more than 60 min | not ended: make test 1003 passed in 18.8 min, prims OPEN and SCALED PASS, the gmc_lpf spec check at 83 of 243 runs and no fault run yet |

The gmc_lpf spec check ended 46 min after the start of the eight-core run, and its faults took
146 s after it. The 83 runs that the two-core run finished took 118 CPU minutes there against 153
in the eight-core run, where more runs shared the memory. At that rate the remaining 160 runs and
6 fault runs need about 87 min more, so CI on two cores would take about 2.5 hours. Four of our own lever runs shared the machine for the first few minutes of it.

### Cost of each sample set

One run of every bench at every corner, from the eight-core CI run above, tabulated by
`python studies/filter_ci_time.py` from each run's own rusage lines. The start is the optran supply
ramp, counted as the iterations before the transient. The times carry the load of eight runs at
once beside the tests, which is heaviest for the tt samples, run first. The last two columns divide
the summed time by the cores.

| Sample set | Runs | s per run (largest) | Iterations | Start share | Time points (rejected) | min on 2 cores | min on 8 cores |
|---|---|---|---|---|---|---|---|
| pingpong, tt, offset_mc and glitch_mc | 30 | 165 (262) | 11,040 | 18 % | 1,561 (529) | 41.2 | 10.3 |
| pingpong, ff_hot with scaled segments | 30 | 111 (130) | 12,182 | 14 % | 1,655 (554) | 27.7 | 6.9 |
| offset form, ss, 4.2 V, -40 C | 30 | 70 (77) | 7,204 | 34 % | 803 (295) | 17.6 | 4.4 |
| powerup, ff_hot, both hold starts | 60 | 61 (71) | 5,839 | 26 % | 829 (256) | 30.1 | 7.5 |
| powerup, ss, 4.2 V, -40 C, both hold starts | 60 | 75 (92) | 7,667 | 32 % | 890 (304) | 37.6 | 9.3 |
| pingpong, three corners and INN at both ends | 9 | 98 to 125 | 9,846 to 12,235 | 11 to 21 % | 1,464 to 1,681 | 8.6 | 2.1 |
| pingpong_g0, three corners and INN at both ends | 6 | 89 to 120 | 9,830 to 12,208 | 12 to 19 % | 1,482 to 1,711 | 5.2 | 1.3 |
| step, three corners and INN at both ends | 9 | 115 to 136 | 11,910 to 13,423 | 11 to 19 % | 2,657 to 2,797 | 9.6 | 2.4 |
| supply, three corners | 3 | 44 to 54 | 4,564 to 5,659 | 34 to 42 % | 444 to 470 | 1.2 | 0.3 |
| powerup, three corners | 3 | 57 to 63 | 5,682 to 6,307 | 26 to 36 % | 790 to 818 | 1.5 | 0.4 |
| linearity, three corners | 3 | 74 to 86 | 7,490 to 7,882 | 24 to 31 % | 1,875 to 1,942 | 2.0 | 0.5 |
| fault swapped_hold_phases, pingpong, three corners | 3 | 111 to 132 | 9,796 to 12,436 | 12 to 24 % | 1,408 to 1,729 | 3.1 | 0.8 |
| fault missized_mirror_unit, step, three corners | 3 | 136 to 144 | 12,336 to 13,046 | 12 to 16 % | 2,720 to 2,745 | 3.5 | 0.9 |
| all | 249 | | | | | 188.8 | 47.2 |

Device evaluation sets the cost, not the solver. Each CLK edge costs about 110 to 130 time points in
its first microsecond (the clock generator's steps 1 to 3 and the switches), against two per 10 us
of quiet time at the 5 us step limit, so a pingpong run spends most of its points on its six edges.
The start takes about 1,400 to 2,600 iterations, a quarter to two fifths of the supply, offset and
powerup runs.

### Levers

Each lever was run side by side with today's form (trapezoidal integration at trtol = 1, optran at a
1 us step to 150 us, a step limit of 5 us or 2 us) on the same decks, by
`python studies/filter_levers.py run` on the views of efccd5d, which 31d4884 keeps. A form is a
text change of the deck that sign-off writes, with sign-off's start-up file. Its today form repeats
the sign-off run (supply at tt: 33.218 uA in 4,740 iterations in both). Six to twelve runs
shared the machine at a time, so the forms are compared by iterations and not by seconds. The cases are the nominal
benches at the three corners and the hardest cases: the samples 12, 14, 15, 17, 18 and 24 at ss,
4.2 V, -40 C (the largest offsets and the seeds that failed at ngspice's default trtol, H2 of the
design review), ff_hot with scaled segments samples 1 and 29, and power-up samples at ff_hot and at
the crossing. A lever is kept only where every row figure of every case stays within its tolerance
of today's: offsets within 0.02 mV, glitches within 0.1 mV, glitch steps within 0.5 mV, gains within
0.1 %, fc and supply within 0.5 %, gain steps within 0.005 V/V, bw_step within 2 % and gm
nonlinearity within 0.5 dB (aucgmc/levers.py). `python studies/filter_levers.py summary` gave:

| Lever | Form | Cases | Iterations against today | Result |
|---|---|---|---|---|
| integration | gear, ngspice's trtol | 16 and 3 failed | 0.705 | not kept: three runs ended on a false solution (a delay string at -2.1 MV at ss, 4.2 V seed 15, at 71 kV on ff_hot scaled sample 1, a Miller string at -841 kV in the step bench at ff_hot), and 12 of the 16 that gave figures moved one past its tolerance, glitches by up to 1.1 mV and offsets by up to 0.045 mV; ff_hot scaled sample 29 gave figures where today's form fails |
| | gear, trtol = 3 | 5 | 1.028 | not kept: no cheaper, and 4 of 5 past a tolerance |
| | gear, trtol = 1 | 5 | 1.266 | not kept: dearer |
| | trapezoidal, trtol = 3 | 4 and 1 failed | 0.651 | not kept: ff_hot scaled sample 1 ended with a Miller string at 7.6 kV, and glitches moved by up to 1.05 mV |
| | device bypass | 2 | 1.106 | not kept: a pingpong gain moved by 1.15 % |
| start | optran to 80 or 60 us | 6 each | 0.984, 1.001 | within, but no cheaper: the start's iterations are spent in the ramp and not in its tail |
| | optran at a 2 us step | 16 | 0.988 | not kept: gain_a past 0.1 % (0.21 and 0.16 %) at ss, 4.2 V samples 17 and 18, and ff_hot scaled sample 29 ends on the same false solution as today's form |
| | optran at a 2 us step to 60 us | 6 | 1.009 | not kept: gains past 0.1 % at ss, 4.2 V seeds 14 and 18, with no fewer iterations there |
| | ramp of 10 or 20 us | 2 each | 1.000 | the same run to the digit (see "Start") |
| step limit | 10 us for pingpong, offset and powerup | 6 | 0.999 | not kept: no cheaper, and gain_b of two powerup runs past 0.1 % |
| | 5 us for step and supply | 3 | 0.975 | not kept: the step bench's gains moved 0.2 % at tt |
| reference | trtol = 1 with reltol = 1e-4 | 2 | 1.78 | within at ss_cold; at tt seed 7 gain_b moved 0.107 % and glitch_step 0.56 mV, every other figure within |
| runs | swapped_hold_phases on spec:offset | 3 runs | 30 runs before | kept (see below) |

The reference run is the check on today's form. It agrees with today's form within the tolerances,
and it keeps the glitches that gear and trtol = 3 lose, so the smaller glitches of the looser forms
are their own integration error.

The swapped-phase fault now fails spec:offset in place of spec:offset_mc. The patched filter's
nominal offset is 3.47, 1.26 and 2.13 mV at tt, ss_cold and ff_hot, because unit A's hold node
follows OUT, so the locked offset row catches it at every corner in three runs in place of thirty.
Its margin is smallest at ss_cold. The CI run caught both faults.

Two candidates of the issue were not tried. A start state shared by the benches of one corner and
sample would save nothing on the Monte Carlo sets, which run one bench each, and the nominal benches
start from different codes (g = 64 and b = 0 for pingpong, g = 127 and b = 128 for supply), so their
start states differ. Fewer clock edges would change what the pingpong bench measures: its six edges
are two hand-overs for the offsets and four for the glitches at both signs and both units, whose
input level is set from both units' gains. A short form of the step bench for gain_inn alone would
save about 9 CPU minutes and was not built.

### Projection for the extraction

The unit layout has not landed, so the projection runs on the schematic loaded as an extraction
would load it: `python studies/filter_extraction_cost.py` gives every transistor drain and source
junctions of its width times 0.5 um and every inner net of every subcircuit 10 fF to ground, with
the segment strings merged as in our own extraction.

The loaded netlist and the plain one ran side by side at tt, two runs at once of each
(`python studies/filter_levers.py run ... --netlist build/extraction_cost/gmc_lpf.spice`):

| Bench | Plain: s, iterations, points (rejected) | Loaded: s, iterations, points (rejected) | Time ratio |
|---|---|---|---|
| pingpong | 79.0, 9,846, 1,464 (496) | 96.5, 11,209, 1,894 (749) | 1.22 |
| step | 102.2, 12,587, 2,734 (575) | 106.5, 12,729, 2,933 (730) | 1.04 |

Taking 1.22 for every bench but step, the filter's 378 CPU minutes of the eight-core run become
about 457, that is 57 min on eight cores for the filter's runs alone and about 229 min on two. A
real extraction carries coupling capacitances and more nets than this load, so the figure is a
lower bound, and a segmented extraction would multiply it again by three to four (L3 and L4 of the
design review). The eight-core CI would then pass 60 minutes, so the cost has to fall before the
extraction lands, by fewer runs or by cheaper runs that this study has not found.

## Not done

- Nothing of the filter is laid out, so every row stays pending as not laid out, and its schematic
  item holds the schematic.
- gm_nonlinearity, gain_step and bw_step are not met (see "Linearity" and "Step resolution"). The
  cause of the bow in gm and of the small carry step of g are not found.
- The temperature-scaled run and the crossings run on the schematic. Their extracted halves come
  with the layout.
- The sensitivity of a unit's stored offset to a step of the live unit's input late in the
  auto-zero (0.67 mV at ss_cold, "Power-up") is not studied.
- bw_step_hz at the ss, 4.2 V, -40 C crossing would not be the largest step, because the ladder
  starts at b = 7. No row runs it there.
- A transient of a filter bench is bounded by signoff's limit of 30 minutes per run, not by a count
  of time points, and the start ramp has no count of its own, as in the unit bench.
- studies/filter_merged.py, which runs the step and supply benches with segmented and merged strings,
  was not run on this netlist. The comparison that stands is the 54-segment string of
  tests/test_filter.py.
- With the silicon temperature coefficient at ff_hot, step 4 comes 6.1 us after the falling edge,
  and the settling of a hand-over at that corner against it was not measured on the filter.
- CI on two cores does not end within 60 minutes (see "CI time"). No solver, start or step-limit
  form that was measured kept every figure within its tolerance at a lower cost, and the filter's
  runs alone come to 378 CPU minutes, 189 min on two cores.
- ff_hot scaled sample 29 ends on a false solution of the Miller string at -8.4 kV in today's form
  and at a 2 us start step alike, and gave figures only with gear integration, which is not kept.
