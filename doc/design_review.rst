Design review
=============

The table keeps every case that a review of the plan found, with its severity, the fix or the reason
for none, and the test or run that covers it. Cases DR1 to DR13 come from the review of the plan
made before any design work, by readers who had only the requirements and the plan, and the plan was
changed for each. Cases U1 to U5 come from a review of the transconductor unit's schematic by a
reader who had no part in its design and worked cases on its netlist and testbench; the fixes are
in the unit, and doc/unit_characterisation.md gives the figures after them. Cases R1 to R3 come from
a second reading of the plan and the specification. No
simulation stands behind them yet, because the blocks they concern are not built. Each holds for the
plan as written, so each is kept as our own rows in signoff/gmc_lpf.toml and stays on
signoff/pending until its bench exists. Case B1 comes from the first review of the cells that have
landed, and its fix is in the mirror bank. Cases F1 to F5 come from a review of the plan after the
unit schematic, by a reader who had the request, the plan, the unit characterisation and the
earlier cases and worked cases on copies of the unit's decks. Cases G1 to G3 come from a review of
the unit at d8f0e0f on new mismatch seeds and crossings, and are faults of the unit and its bench.
Cases H1 to H3 were found while the filter schematic and its benches were built, in runs of the
filter's own benches, and are faults of the filter and of its simulation. Cases L1 to L5 come from a
review of the filter schematic of efccd5d before its layout, by a reader who had no part in it and
looked for what breaks when the rows move from the schematic to the extracted layout. Case D1 comes
from a review of the documents against runs of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The plan wrote OUT = VREF + G * (INP - INN), but the transfer inverts. At tt with g = 64 and
       b = 128, a +20 mV step on INP - INN sinks 25 nA more through the sink bank and OUT falls by
       0.2 V, a gain of -9.96 V/V.
     - blocks gain
     - The transfer is stated as inverting, as in the reference, where Vo (0.85 V) lies below Vref
       (1.35 V). The step bench takes the gain as -dOUT / d(INP - INN), so a wrong sense reads as a
       negative gain and fails the row.
     - unit bench: gm sign, -dI_out / d(INP - INN); step bench and row gain on the schematic
       (doc/filter.md); tests/test_filterbench.py (a non-inverting unit reads as a negative gain)
   * - DR2
     - At ff_hot with b = 0 (tau_RC = 12 us), X went live and Y left OUT at the same step. X's
       current could rise only as fast as the sink-bank gate line settled, 230 ns for 1.8 pF with
       M4 at Ib, and this added 9.7 mV of glitch to the charge sharing.
     - blocks glitch
     - The hand-over is a cross-fade. At step 3 X goes live and Y goes to auto-zero while both stay
       on OUT, and Y leaves OUT 1 us later. The gate line now measures 12.0 pF extracted (10.8 pF on
       the schematic) for the first sink bank, not 1.8 pF. M4, the loop crossover and the step 4
       delay are set again from that figure in the unit design.
     - unit bench: sink-bank gate-line pole and current step; pingpong bench, rows glitch and
       glitch_mc at b = 0 on the schematic (doc/filter.md)
   * - DR3
     - With one thin cascode per cell, about 100 drains (0.16 pF) sit on each unit output. At
       ff_hot with dV of 0.7 to 0.85 V, charge sharing alone gave 7 to 9 mV of glitch.
     - blocks glitch at 3 sigma
     - One cascode per bit group, 8 per bank. Cpar is held to 0.1 pF after extraction, the glitch
       budget is recomputed at ff_hot with cap low and the load, and a locked glitch_mc row runs
       30 samples.
     - row glitch_mc on the schematic (doc/filter.md); the glitch equation study on extracted Cpar
       is not done yet, because the filter is not extracted
   * - DR4
     - The glitch bench set OUT exactly 0.5 V from VREF. Residual offset and gain error then left
       one unit and sign at 0.4998 V, under the glitch_step limit.
     - blocks glitch_step
     - INP is set from the gain measured in the same run, so that OUT sits 0.52 V from VREF, and
       glitch_step_v is the smallest of the four hand-overs (two signs, two units).
     - pingpong bench, row glitch_step on the schematic (doc/filter.md); tests/test_filterbench.py
       (the level is set from the smaller gain, a level off the gains fails)
   * - DR5
     - In silicon R * C is 1.55 times nominal at ss_cold. With 17 fixed segments, 52 kOhm of
       switches and the 2 pF load that the specification allows, fc(0) came to 4.8 to 4.9 kHz.
       ngspice-45 ignores the xhigh_po tc1 and tc2 (a segment reads 54.94 kOhm at -40, 27 and
       125 C), so the sign-off corner would print about 6 kHz and hide the shortfall.
     - blocks bw_fastest
     - 14 fixed segments, which give fc(0) = 5.8 kHz at ss_cold and fc(255) = 0.85 kHz at ff_hot
       with the silicon coefficient. A CI run of our own scales the segment lengths for temperature
       on the extracted netlist and holds the same limits.
     - row bw_fastest on the schematic (doc/filter.md); the segment-length scale and one
       segment against the model card's hand value at -40 C and 125 C in tests/test_segments.py;
       the temperature-scaled run `make scaled` in CI on the schematic, with one segment against
       the model card at each corner (doc/filter.md, "Temperature-scaled run"); on the extracted
       filter when it is laid out
   * - DR6
     - M4 drove at least 1.8 pF of bank gates and had no line in the supply budget. With every
       current drawn from (VDD - Vgs) / Rb, which rises 2.1 times at ff_hot, the total came to 62
       to 72 uA against the 60 uA limit. The sign-off corner lacks the resistor coefficient and
       would read about 8 uA low.
     - blocks supply
     - M3 and M4 have their own lines. A1, M3, M4 and the aux tails are fed from a Vgs / Rb branch,
       which rises only 1.2 to 1.3 times at ff_hot. The order of cuts is written down, and the
       temperature-scaled run holds supply. The gate line now measures 12.0 pF extracted (10.8 pF
       on the schematic), not 1.8 pF, so M4, the loop crossover and the step 4 delay are set again
       from that figure in the unit design.
     - unit bench: supply breakdown at g = 127; supply bench, row supply on the schematic
       (doc/filter.md); the temperature-scaled run `make scaled` holds supply at ss_cold and ff_hot
       on the schematic in CI
   * - DR7
     - After power-up Ch is at 0 V, so a- sits about 1 V below VREF. A current-cancelling quad with
       equal tails gives no current at full steer, and in about half the samples the bank imbalance
       holds the hold node near 0.3 V for good, which leaves up to 17 mV (1 sigma) of raw offset.
       Every bench started from a DC point with the loop closed, so none could show it.
     - blocks offset in silicon
     - The quad has unequal tails, so its full-steer current keeps its sign and exceeds the
       3 sigma bank imbalance. The unit bench sweeps a- at DC, and a powerup bench starts with both
       hold nodes at 0 V under a locked startup row.
     - unit bench: a- sweep; powerup bench with both hold nodes tied to VSS, rows startup (every
       corner), startup_mc_hot and startup_mc_cold_4v2 on the schematic (doc/filter.md, "Power-up")
   * - DR8
     - spec:offset runs without mismatch, so a unit with swapped hold-switch phases shows only its
       systematic offset. A well-matched design keeps that below 1 mV, and the fault could pass.
     - fault not caught
     - The fault entry must fail spec:offset_mc, where the patched unit shows its raw offset in
       almost every sample. On the filter schematic the nominal patched unit also carries 3.47,
       1.26 and 2.13 mV at tt, ss_cold and ff_hot, because its hold node follows OUT, so the
       entry now fails spec:offset, which catches it at every corner in 3 runs in place of 30.
     - [[fault]] swapped_hold_phases, caught by spec:offset on the schematic (doc/filter.md,
       "CI time"); 1.85 to 104.5 mV over the 30 samples of offset_mc at tt
   * - DR9
     - With CLK held after one auto-zero, the gain of only one unit was measured, so a mis-sized
       reference cell in the other unit went unseen. The fault also rails the unit (0.3 uA of DC
       imbalance) instead of moving its gain by 10 %.
     - fault caught by chance
     - The step bench measures both units and reports the one farther from 10 V/V. On the filter
       schematic the patched unit does not rail: its imbalance of about 0.38 Ib stays inside the
       aux range and its gain falls to 8.6 to 8.7 V/V, which the patch comment now states.
     - step bench; [[fault]] missized_mirror_unit on the filter template, caught by spec:gain on the
       schematic (doc/filter.md); its layout half comes with the filter layout
   * - DR10
     - With three fault copies, each rebuilt and re-extracted, the plan's own stage times came to
       79 minutes on two cores before the primitives and unit tests, against a 60 minute limit.
     - blocks CI
     - A two-core time table lists every stage. Fault builds remake only the filter, the ring fault
       stops at its GDS and the KLayout check, and a bench run takes at most 30 s and a Monte Carlo
       run at most 20 s.
     - CI time reported by every issue that changes the filter (doc/filter.md, "CI time"). Every
       row, the power-up Monte Carlo included, now runs in CI, which took 49.1 min on eight cores
       at 31d4884 and had finished 83 of 243 filter runs after 60 min on two (see F2), so this case
       is not met
   * - DR11
     - At ff_hot and 4.2 V the raw offset is 70 mV at 3 sigma, Vs sits 0.33 V off VREF and
       dV = 0.83 V. With Cpar = 0.2 pF the glitch reached 9.9 mV.
     - degrades margin
     - Cpar is held to 0.1 pF, the aux range is sized at 4.2 V and 125 C, and glitch_mc is a locked
       row.
     - row glitch_mc on the schematic (doc/filter.md)
   * - DR12
     - Cascoded cells simulate at 22 to 37 GOhm at ff_hot, so 34 cells in parallel give 0.35 to
       0.5 GOhm rather than 5 GOhm. That is 1.5 % of gain error and 0.2 mV of offset.
     - minor
     - The budgets take the simulated Ro (gain about 3.3 %, offset about 0.35 mV).
     - unit bench: Ro of both banks at ff_hot
   * - DR13
     - A minimum gate as S_r1 is 0.73 % of R1' at ss_cold, while S_r2 is below 0.2 % of R1, which
       leaves about 0.1 mV of A1 offset.
     - minor
     - S_r1 is an exact copy of S_r2.
     - unit template: S_r1 is an exact copy of S_r2; rows offset and offset_mc on the schematic
       (doc/filter.md)
   * - R1
     - Every bench holds INN at 1.0 V, while the port allows 0.8 V to VDD - 1.6 V. At ff_hot the
       A1 input pair and the Ib source into node 2 then see 3.2 V of headroom instead of 1.6 V.
       With Ib * R1 near 3.3 V the 70 mV aux range is only 2.1 % of current imbalance, so a shift
       of the Ib source or M1 with node 2 at 2.6 V can push the auto-zero out of range, and the M1
       loop can run out of headroom.
     - may block offset
     - The step and pingpong benches take a parameter inn_high (INN = 0.8 V at 0, VDD - 1.6 V at
       1), and offset, glitch and gain are held to the specification's limits at both ends of the
       range at every corner.
     - rows offset_inn, glitch_inn, gain_inn on the schematic with INN at 1.0 V and VDD - 1.6 V;
       INN at 0.8 V not run yet
   * - R2
     - Mismatch runs only at the typical corner, but the raw offset is largest at 4.2 V and 125 C.
       From tt to ff_hot Ib rises 2.1 times and the aux tails only 1.2 to 1.3 times, so an aux
       pair that covers the 3 sigma imbalance at tt can fall about 3 nA short at ff_hot, which is
       several mV of input offset. No corner row at ff_hot has mismatch.
     - may block offset and glitch
     - A 30-sample pingpong Monte Carlo at ff_hot with the segment lengths scaled for temperature
       (tscale = 1), held to 1 mV of offset and 10 mV of glitch.
     - rows offset_mc_hot, glitch_mc_hot on the schematic (doc/filter.md), with tscale = 1
       scaling the segments for 125 C at res low
   * - R3
     - The power-up row runs at corners only, where the bank imbalance is near zero, so any
       full-steer aux current of the right sign passes. A quad whose current peaks near balance but
       falls to 15 nA at full steer would pass there and on the offset samples, yet a unit with
       25 nA of opposing imbalance and its hold node at 0 V stays at the rail. Only the low start is
       tried.
     - may block offset in silicon
     - Power-up with mismatch samples at ff_hot, from both hold nodes at 0 V and at VDD
       (hold_start = 0 and 1), both units held to 1 mV.
     - row startup_mc_hot; not run yet, added with the powerup bench
   * - U1
     - Offset after auto-zero at the crossing ss_cold_4v2 (ss, 4.2 V, -40 C), g = 127. Six of six
       mismatch seeds left 1.2 to 3.9 mV, and one with -154 mV of raw offset pushed the hold node to
       0.49 V, past the aux range. The hold voltage sat far below VREF (U2), and gma Ro was about 19.
     - blocks offset at a crossing
     - U2 and U3 fixed. After them the same case reads -0.27 mV nominal and at most -1.46 mV over
       nine of ten seeds (seed 3, raw offset -89 mV); tt, ss_cold and ff_hot read at most 0.30 mV.
     - unit study, offset after auto-zero at seeds 201 to 230. At 9eeb6d1 five of 26 solved samples
       at g = 127 were over 1 mV. With VCP taken from a diode 8 segments below VDD, which cut the
       impact ionisation current of the source bank's b5 cascode, one of 28 is over (-1.149 mV from
       -112.6 mV raw) and g = 64 is within it at all 28. With the aux path three times wider (G2)
       all 30 samples solve at both codes and none is over, worst -0.321 mV at g = 127
   * - U2
     - I3 was returned out of REF by an NMOS unit with its drain at REF (0.46 V) while its twin fed
       the PMOS diode at 2.85 V, and the PMOS source and diode differed as much. 18 to 23 nA stayed
       in REF at 4.2 V, which K(127) made -120 nA of output, about -75 mV at the input.
     - degrades margin
     - A copy of M3 cascodes the units that feed the diode, and the PMOS diode and source are
       cascoded from a long diode. The nominal output current at INP = INN is now below 3.5 nA at
       every corner of the study.
     - unit study, gm table (I_out at INP = INN) and offset after auto-zero
   * - U3
     - Both banks together gave 148 MOhm at ss_cold and 57 MOhm at ss_cold_4v2, g = 127, so the gain
       lost 5.7 % at ss_cold against the 1.5 % of the budget.
     - degrades gain margin
     - VCN raised and VCP lowered, so that the cells of both banks have more drain voltage. At ff_hot
       with scaled segments both banks give 0.44 GOhm at g = 64 and 0.32 GOhm at g = 127.
     - unit study, Ro at ff_hot; ss_cold not run yet
   * - U4
     - REF followed VCN, which rose with Ib to 0.79 V at ff_hot, so MX had about 20 mV of Vds with
       INN at 0.8 V and node 2 sat up to 13 mV off INN.
     - degrades margin
     - VCN and the new M3 gate bias VB3 come from the Ia branch, which stays flat at ff_hot. An
       operating-point run outside the study, not kept, put REF at 0.64 V there.
     - not covered by a row of the study; the bench's check that node 2 is within 50 mV of INN
       holds at INN = 1.0 V only
   * - U5
     - The DC solver reached false points with node 2 at -0.82 V or 5.2 V, and R1's inner nodes at
       kilovolts, because the xhigh_po body's voltage coefficient turns negative across about
       120 V. One such point read -28.9 uA of output with no error.
     - minor
     - The bench starts every R1 node, node 2, REF and the gate line near their values, and every
       run fails when node 2 ends more than 50 mV from INN or gm lies outside half to twice K / R1.
       False points still occur in about one run in twenty and are listed as failed. Every DC
       solution of the unit bench now starts from the state that a supply ramp reached (ngspice's
       optran with every source ramped over 50 us), and a run whose node 2 ends away from INN after
       the ramp or after the analysis fails.
     - tests/test_unitbench.py (false points fail, a start run with node 2 held away from INN
       fails); the failed-run count of the unit study in doc/unit_characterisation.md
   * - B1
     - Bit 0 of the sink bank was one leg of two 0.5 um fingers, in another width bin of the models
       than every other finger. K(1) - K(0) read 11 %, 1 % and 17 % above 1/36 at tt, ss_cold and
       ff_hot on the extracted bank, which moves the gain step at every carry by as much.
     - degrades the gain step
     - Bit 0 is a full 1.0 um leg whose current two matched chains of two 2.0 x 20 um cascodes split
       between OUT and DUMP. Four 1.0 um fingers in series read 3.6 % to 5.1 % low and were not
       taken, and one cascode per side lowered the banks' output resistance at g = 127 ("NMOS
       mirror bank", section "Bit 0"). Both lowest steps are now within 0.9 % of 1/36 at every
       corner in the NMOS bank and within 2.3 % in the PMOS bank.
     - rows bank_step1, bank_step2 and the stretch rows bank_step1_fine, bank_step2_fine on
       prim_bank_n, the same four bank_p rows on prim_bank_p; tests/test_bank_bench.py
   * - F1
     - The largest input at a hand-over. At ss_cold with g = 0, b = 0, INN = 1.0 V and INP = 0 V (a
       0.52 V output step) node r joins node 2 with 62 % of Ib. A1's first stage saturates, its
       Miller network pulls MX's gate to 0.04 V, and with MX off Cm couples the gate's fall back
       onto node 2, which reaches 0.01 V. The unit current settles to 1 % after 23 us, and the rise
       and the fall of one unit at that input leave -0.16 pC on OUT (our run with a ramped start;
       the review read 0.33 pC). The mid-scale glitch row needs only 0.55 V of input and misses it.
     - blocks glitch
     - A standing current through MX from six more outputs of the M1 loop's I3 mirror, taken out of
       REF again by six matched units at REF's voltage, so MX stays on when I_R1 cancels nearly all
       of Ib. The glitch rows are also held at g = 0 and b = 0 with the input set for a 0.52 V step,
       at INN = 1.0 V and VDD - 1.6 V.
     - unit study, hand-over pairs at tt, ss_cold, ff_hot and ss_cold_4v2 (doc/unit_characterisation.md);
       own rows glitch_g0 and glitch_step_g0 on the schematic (doc/filter.md)
   * - F2
     - CI time. The time table booked 30 Monte Carlo runs, but the rows kept need about 180 sample
       runs. One unit takes 8 s to load and 19 s per ms of transient, so a 3 ms pingpong run of two
       units takes about 120 s, and the samples alone about 150 minutes on two cores.
     - blocks CI
     - Short forms by design: offset and glitch from one run, rows that share their samples, hold
       nodes started from their auto-zero operating points with one hand-over each way,
       breakpoints at the clock steps, and powerup at b = 0 read after the first live phase.
     - CI time table of the filter issues (doc/filter.md, "CI time"). The short forms are built and
       the power-up Monte Carlo runs in CI. Of the solver, start and step-limit forms measured
       against today's, none kept every figure within its tolerance at a lower cost, and the filter's
       runs still need about three hours on two cores, so this case is not met
   * - F3
     - The high hold start. With VDD ramped from 0 V a hold node set to VDD drains through S1's
       pfet junction into its n-well, to 1.35 V within 10 ns and 0.80 V within 1 us at ff_hot, so
       a high start is really a low one and a latch on the high side goes unseen.
     - may block offset in silicon
     - A bench switch ties each hold node to VDD during the ramp and releases it afterwards, and the
       high start also runs with mismatch at the ss, 4.2 V, -40 C crossing.
     - powerup bench, whose post step fails a run with a hold node more than 20 mV from its tie rail
       when the switch opens (tests/test_powerup.py); rows startup_mc_hot and startup_mc_cold_4v2,
       30 samples each with hold_start = 0 and 1, on the schematic (doc/filter.md); one-unit starts
       from VDD and from 0 V at ss_cold_4v2 and ff_hot, seeds 1 to 30, all settled
       (doc/hold_latch.md), where the 3.14 V hold of seed 201 on 9eeb6d1 was not reproduced
   * - F4
     - Cc's plate. Putting Cc's bottom plate on the unit output, as the area lever had it, does not
       match the unit, whose Cc runs from the M3 drain to VSS, and six plates over metal2 would add
       up to 255 fF to the output, 11.5 mV of charge sharing at ff_hot with dV = 0.85 V.
     - blocks LVS or glitch
     - Cc's bottom plate on VSS, no drain bus of the unit output under a plate, and Cpar extracted
       with the plates in place and held to 0.1 pF.
     - unit layout and its extracted Cpar row; not built yet
   * - F5
     - Shoot-through in the clock generator. A 0.42/0.5 um inverter reading the 7.8 us RC node of
       step 4 drew 0.47 uA on average at 1 kHz (42 uA peak) at ff, 4.2 V and 125 C, which takes the
       unit's 51.6 uA past the 52 uA where the cut order starts.
     - degrades margin
     - The first inverter on a slow node is long (L = 8 um drew 16 nA) or a Schmitt trigger, and
       the supply budget has a line for the slow nodes.
     - supply bench at ff_hot with the clock generator; studies/filter_clock.py for its own share
   * - G1
     - A start on the resistor's false solution. Seven of 273 entries of the unit study failed with
       node 2 at 4.94, 4.77, 4.41 or -0.48 V after an optran ramp with a 0.2 us step, and one new
       sample at ss, 4.2 V, -40 C, g = 127 ended with R1's inner nodes at up to 3,541 V. The check
       of node 2 alone cannot tell such a state from a latch that the circuit holds.
     - blocks CI
     - Every start state, DC solution, transient end and hold sweep point is checked against the
       rails, and a node more than 0.5 V outside them fails the run by name. A start outside the
       rails runs again at a smaller step, 0.1 us then 0.05 us then 0.025 us. A state inside the
       rails with node 2 away from INN fails without a retry.
     - tests/test_state.py and tests/test_unitbench.py (a node 0.6 V above VDD or below VSS fails,
       0.4 V passes; one start outside the rails passes on its retry; every start outside fails; node
       2 away from INN fails without a retry); the seven failed entries rerun, all solved without a
       retry; the retry and failure counts of the unit study
   * - G2
     - The aux range after the standing current. The 3 sigma raw current spread at tt grew from
       108 to 161 nA, against an aux sourcing end of 165 nA, and at ss_cold and at the 4.2 V cold
       crossing it was not measured.
     - may block offset_mc
     - The aux path is three times wider: three times the quad devices, tail units, PA and PB
       sources, P1 and P2 width and P2 sink, so both full-steer ends and gma triple. Drawing the
       standing current's source and sink at four times their area, as series pairs, cut the spread
       by a tenth but moved the output current at INP = INN by 555 nA, and was not kept.
     - unit study, raw spread and both aux ends at tt, ss_cold, ss_cold scaled, ff_hot scaled and
       ss_cold_4v2, with their ratio (tests/test_studies.py for the ratio)
   * - G3
     - Runs bounded in seconds. Two tt entries failed because a start gave no result within 900 s
       with eight runs on eight cores, where the run alone takes about 2 min, so the result
       depended on the load.
     - blocks CI
     - The two starts were optran ramps at 0.2 us that had not finished after 5.5 min run alone;
       at 0.1 us the same deck finished in 42 s, and 0.1 us is now the first step. Analysis
       transients stop after a fixed count of time points and DC solutions on ngspice's iteration
       limits. optran has no limit of its own, and a plain transient with ngspice's point count
       crawled through the low part of the ramp, so the start keeps a wall-clock guard of 1800 s
       as a hang guard, and its firing fails the run. The start is therefore not yet bounded by a
       count.
     - tests/test_unitbench.py (a transient that cannot finish stops on its point limit, a start
       that passes the guard fails without a retry); the failed-run count of the unit study by cause
   * - H1
     - Floating logic nodes. The clock generator's first S1 and S_out gates were NOR and NAND
       gates. The node between their two series devices floats while both are off, and in a run of
       the clock generator alone at ff_hot it was driven by channel charge to -4.4 V and +41.7 V,
       since the schematic's devices carry no junction capacitance. The supply bench's last state
       failed the rail check on it.
     - blocks supply
     - Transmission-gate muxes make the four gate signals, so every node of the logic is driven at
       all times.
     - the rail check of every filter run's start and last state; studies/filter_clock.py
   * - H2
     - Time steps at clock edges. With ngspice's trtol of 7, runs at 4.2 V accepted steps in which
       an inverter output reached 15 V and a segment string's inner node ran to hundreds of
       kilovolts, and the offsets of runs that passed moved by up to 0.63 mV against trtol = 1 or
       reltol = 1e-4, which agree within 0.01 mV. The start ramp at a 1 us step also ended with a
       delay string's inner node at -723 kV on one ff_hot sample with scaled segments.
     - blocks offset_mc, offset_mc_cold_4v2
     - The filter benches run at trtol = 1. The deck checks every segment string's inner nodes in
       the start state and runs the start again at 0.5 us and 0.25 us while one is outside the
       rails (start_retries).
     - seeds 12, 14 and 18 at ss, 4.2 V, -40 C and seed 1 at ff_hot with scaled segments, rerun
       (doc/filter.md, "Start"); the post step's rail checks (tests/test_filterbench.py)
   * - H3
     - Run time. The filter's 662 segments, each a voltage-dependent resistor of the kit, took 13 of
       the 15 ms of a Newton iteration, and one pingpong run took 276 s at tt.
     - blocks CI
     - Each segment string is simulated as one device of the string's resistance
       (segments.string_netlist with merged); LVS merges series resistors and does not compare
       their bodies. The pingpong short form starts from one ramp and reads levels and time
       constants from three samples of a first-order response.
     - tests/test_filter.py (a merged string of 54 against the segments at three corners);
       studies/filter_merged.py (the step and supply benches with both forms)
   * - L1
     - Every deck places the filter with seg_scale={seg_scale}, while signoff writes the extraction
       as a subcircuit with its ports only, so ngspice stops on a parameter count and every row is
       void. Drawn segments have fixed lengths, so offset_mc_hot, glitch_mc_hot and the scaled run
       lose their temperature scale, and the ff_hot supply would read 45.8 uA where the scaled run
       gives 57.5 uA.
     - blocks every row after layout
     - The filter is signed off on our own extraction, written from Magic's flat netlist with every
       capacitance kept and each drawn string merged into one device whose length carries the scale
       through a global parameter. The decks pass no parameter to the cell.
     - open: issue "Our own extraction"; a test that runs every bench deck to 1 ns on the netlist
       that sign-off simulates
   * - L2
     - The start check reads 132 inner nodes of the schematic's merged strings, which an extraction
       names otherwise, so the vectors are missing and the run is void.
     - blocks every row after layout
     - The list of string nodes is taken from the netlist that sign-off simulates.
     - open: issue "Our own extraction"; a test that every probed and saved vector exists in it
   * - L3
     - A drawn 17.4 um segment falls from 54.9 kOhm at 1 V to 1.3 kOhm at 150 V, while a merged string
       of 54 holds 2.56 MOhm at 1 kV, so drawn segments bring the resistor's false solutions about 50
       times nearer, and a 30-sample row survives one CI run with a chance of about 0.21.
     - blocks CI
     - The merged extraction of L1. A string that stays segmented gets start retries down to 0.1
       and 0.05 us.
     - open: issue "Our own extraction"; false starts counted on 30 samples at the ss, 4.2 V, -40 C
       crossing on the extraction
   * - L4
     - Cost. CI took 44.8 min on eight idle cores on the schematic with the 120 power-up runs outside
       it, and a segmented extraction would put back the three to four times that merging removed.
       Device evaluation takes 69 % of a supply run's time, and KLU was more than three times slower.
     - blocks CI
     - The merged extraction, a measured cost table per bench, and each cost lever kept only where
       every figure of its rows stays within a stated tolerance of today's form at the hardest seeds.
     - doc/filter.md, "CI time": the cost table, the lever study (studies/filter_levers.py) and the
       projection for the extraction; not met on two cores
   * - L5
     - Both filter faults patch netlist sources only, so on the extraction the patched copy
       simulates an unchanged circuit and the faults check fails.
     - blocks CI after layout
     - Each filter fault patches the layout generator and the schematic alike, and its build
       remakes and re-extracts the filter.
     - open: issue "Our own extraction"
   * - D1
     - gain_step was called met from a b = 0 reading omitting the banks' output resistance; no
       document said what INP takes.
     - minor
     - gain_step missed, 0.095 V/V at b = 128; INP takes the sense voltage, not the switch node.
     - doc/filter.md
