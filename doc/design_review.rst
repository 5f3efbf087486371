Design review
=============

The table keeps every case that a review of the plan found, with its severity, the fix or the
reason for none, and the test or run that covers it. Cases R1 to R3 come from a second reading of
the plan and the specification. No simulation stands behind them yet, because the blocks they
concern are not built. Each holds for the plan as written, so each is kept as our own rows in
signoff/gmc_lpf.toml and stays on signoff/pending until its bench exists.

.. list-table::
   :header-rows: 1
   :widths: 6 38 12 26 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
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
     - rows offset_inn, glitch_inn, gain_inn; not run yet, added with the step and pingpong benches
   * - R2
     - Mismatch runs only at the typical corner, but the raw offset is largest at 4.2 V and 125 C.
       From tt to ff_hot Ib rises 2.1 times and the aux tails only 1.2 to 1.3 times, so an aux
       pair that covers the 3 sigma imbalance at tt can fall about 3 nA short at ff_hot, which is
       several mV of input offset. No corner row at ff_hot has mismatch.
     - may block offset and glitch
     - A 30-sample pingpong Monte Carlo at ff_hot with the segment lengths scaled for temperature
       (tscale = 1), held to 1 mV of offset and 10 mV of glitch.
     - rows offset_mc_hot, glitch_mc_hot; not run yet, added with the pingpong bench and the
       segment temperature scale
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
