# Crossings

The filter gmc_lpf signs off at tt, ss_cold and ff_hot, where process, supply, temperature and the
passives move together. The plan, section Verification, adds crossings that split them: ss at -40 C
with a 3.3 V supply, ff at 125 C with 2.7 V, and the passives set against the transistors (ss with
res and cap low, ff with res and cap high). The study adds ss at -40 C with 4.2 V, the crossing
of the unit's offset case (the plan, section Input-referred offset). Each crossing runs the step,
supply and pingpong benches once, with every xhigh_po segment lengthened or shortened by the model
card's body temperature factor at that crossing (tscale = 1). ngspice-45 does not apply the
segment's tc1 and tc2, and without the scale the cold crossings would read a smaller R * C than
silicon and the hot ones a larger one.

| Crossing | Process | VDD (V) | Temperature (C) | res, cap | Segment scale |
|---|---|---|---|---|---|
| ss_cold_3v3 | ss | 3.3 | -40 | nominal | 1.171957 |
| ff_hot_2v7 | ff | 2.7 | 125 | low | 0.795 |
| ss_cold_4v2 | ss | 4.2 | -40 | high | 1.181708 |
| ss_cold_rc_low | ss | 2.7 | -40 | low | 1.162208 |
| ff_hot_rc_high | ff | 4.2 | 125 | high | 0.765 |

The segment scale is the seg_scale that each run printed, and the study fails a run whose scale is
not its crossing's body factor.

## Runs

The step and pingpong benches run at gain code 64 and the supply bench at g = 127, with the sign-off
forms of the benches (see Filter, section Short forms). A run that fails is repeated once with half
the start ramp's steps. The results come from

    python studies/filter_crossings.py

with its defaults, every crossing and three ngspice runs at once, on build/spice/gmc_lpf.spice. That
netlist is the same as views/gmc_lpf.spice of commit 9816bed, and the runs were made on that tree,
so the figures belong to the schematic of 9816bed. The study wrote build/crossings/results.json and
one folder per crossing and bench beside it.

## Results on the schematic

Every figure below is read from build/crossings/results.json of that run. Every cell meets its
limit, and results.json records the study as passed.

| Crossing | gain (V/V) | bw_fastest (kHz) | bw_slowest (kHz) | supply (uA) | offset (mV) | glitch (mV) | glitch_step (V) |
|---|---|---|---|---|---|---|---|
| Limit | 9.5 to 10.5 | at least 5 | at most 1 | at most 60 | at most 1 | at most 10 | at least 0.5 |
| ss_cold_3v3 | 9.870 | 8.39 | 0.444 | 28.43 | 0.0107 | 2.08 | 0.5185 |
| ff_hot_2v7 | 9.858 | 16.23 | 0.862 | 41.53 | 0.0204 | 2.31 | 0.5180 |
| ss_cold_4v2 | 9.810 | 6.49 | 0.353 | 29.41 | 0.0808 | 2.14 | 0.5152 |
| ss_cold_rc_low | 9.894 | 11.03 | 0.587 | 29.50 | 0.0254 | 2.04 | 0.5192 |
| ff_hot_rc_high | 9.774 | 10.02 | 0.537 | 44.27 | 0.0295 | 2.30 | 0.5186 |

The limits are those of the rows gain, bw_fastest, bw_slowest, supply, offset, glitch and
glitch_step of the locked limits. Where a bench measures both units, the figure is the worse one,
as in sign-off.

The figure nearest its limit in each row:

| Row | Crossing | Figure | Margin |
|---|---|---|---|
| gain | ff_hot_rc_high | 9.774 V/V | 0.274 V/V above 9.5 |
| bw_fastest | ss_cold_4v2 | 6.49 kHz | 1.49 kHz |
| bw_slowest | ff_hot_2v7 | 0.862 kHz | 0.138 kHz |
| supply | ff_hot_rc_high | 44.27 uA | 15.73 uA |
| offset | ss_cold_4v2 | 0.0808 mV | 0.919 mV |
| glitch | ff_hot_2v7 | 2.31 mV | 7.69 mV |
| glitch_step | ss_cold_4v2 | 0.5152 V | 0.0152 V |

Relative to the limit, gain at ff_hot_rc_high (2.9 % above 9.5 V/V) and glitch_step at ss_cold_4v2
(3.0 % above 0.5 V) come closest.

## Run time

Each run's time is its wall time as the study recorded it, with three runs at once on this
machine. No run needed a start retry (start_retries is 0 in all 15), and none failed, so no run was
repeated with the half ramp.

| Crossing | step (s) | supply (s) | pingpong (s) | Start retries |
|---|---|---|---|---|
| ss_cold_3v3 | 74 | 61 | 126 | 0 |
| ff_hot_2v7 | 43 | 32 | 98 | 0 |
| ss_cold_4v2 | 73 | 60 | 99 | 0 |
| ss_cold_rc_low | 74 | 54 | 103 | 0 |
| ff_hot_rc_high | 114 | 54 | 122 | 0 |

The 15 runs took 1187 s together.

## Not done

- The plan runs the crossings on the extracted netlist as well. The filter is not laid out, so
  that half is not run, and study:crossings stays pending.
- Each crossing is one run without mismatch. The offset of the 30 mismatch samples at ss, 4.2 V,
  -40 C is the sign-off row offset_mc_cold_4v2 (Filter, section Results on the schematic), not
  part of this study.
- The own rows at g = 0 (glitch_g0, glitch_step_g0) and with INN at VDD - 1.6 V were not run at
  the crossings. The pingpong bench here runs at g = 64 with INN at 1.0 V.
