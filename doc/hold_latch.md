# Hold node start-up

In auto-zero a unit's hold node (Ch, plate to VREF) is driven by the unit output through S1, and the
aux pair pulls it to the auto-zero point Vs. After power-up Ch starts wherever the ramp left it, and
the loop must bring the node to Vs from either rail.

On seed 201 of the ss, 4.2 V, -40 C crossing, on the unit of 9eeb6d1, ngspice's optran with a 50 us
supply ramp put node 2 on INN but the hold node of the unit in auto-zero at 3.14 V, while the DC
sweep of the hold node on the same sample kept the correcting sense from 0 V to VDD (the plan,
section Verification). A DC sweep cannot show a state that only a start reaches. The design
review, F3, adds that a hold node set to VDD at t = 0 drains through S1's pfet junction while VDD is
still low, and a high start must therefore tie the node to VDD through a bench switch.
studies/hold_latch.py asks whether a hold node can stay away from Vs after power-up, on that case
and on the present unit.

## Bench

The deck holds one unit in auto-zero with its bias cell at gain code 127, INP = INN = 1.0 V,
VREF = 1.35 V and OUT held at VREF. Every source ramps from 0 V over 50 us. The hold node is tied
through a 100 Ohm bench switch to a level that ramps with VDD (VDD itself, or 0 V) and is released
at 60 us. The transient then runs a 500 us half period in auto-zero and 100 us more, to 660 us, at
trtol = 1 and a largest step of 0.5 us. At ff_hot the segments are scaled for 125 C (seg_scale
0.795), and at ss, 4.2 V, -40 C they are not.

A start has settled when its hold node is within 1 mV of the sample's auto-zero point at the end of
the half period and stays there to the end of the record. The settling time runs from the release
to the last entry into that band. The auto-zero point is the hold voltage of the unit bench for the
same sample, from its optran start and the DC solution from it.

Every written state (at the release and just before the end) and every probed node (hold node,
unit output, node 2, REF and the gate line) over the record must lie within 0.5 V of the rails. A
start that fails this is run once more at a fifth of the step, and a second failure voids it. A
voided start gives no figure.

## Starts on the present unit

The unit is views/gmc_unit.spice as it stands at 9816bed (unchanged since 6d5e4f0), at
ss_cold_4v2 and ff_hot with mismatch seeds 1 to 30, each started from VDD and from 0 V. The results
come from

    python studies/hold_latch.py --only starts

which wrote build/hold_latch/starts.json and one folder per sample under build/hold_latch/starts.
The counts and longest times below are read from starts.json, the longest with the study's own
slowest().

| Corner | Start | Starts | Settled | Hold at release (V) | Settling time (us) | Longest at |
|---|---|---|---|---|---|---|
| ss_cold_4v2 | VDD | 30 | 30 | 4.1995 to 4.1998 | 18.6 to 32.2 | seed 22 |
| ss_cold_4v2 | 0 V | 30 | 30 | 0.0004 to 0.0005 | 9.8 to 23.8 | seed 29 |
| ff_hot | VDD | 30 | 30 | 4.1992 to 4.1993 | 10.8 to 16.7 | seed 29 |
| ff_hot | 0 V | 30 | 30 | 0.0007 | 7.5 to 17.9 | seed 11 |

Every one of the 120 starts settled, so none stayed latched within the half period. The longest is
the VDD start of seed 22 at ss_cold_4v2, 32.2 us after the release. At the end of the half period
every hold node sat within 0.56 uV of its auto-zero point, and the auto-zero points ranged from
1.2204 to 1.4269 V at ss_cold_4v2 and from 1.1882 to 1.4445 V at ff_hot. The bench switch held the
high starts at VDD until the release, so F3's drain through the junction did not turn them into low
starts.

starts.json carries no retry field, which the present script writes for each start. No sample
folder holds a retry run, so no start was repeated at the smaller step. Every start deck in the
folders is the same as the present script renders.

## Seed 201 on the unit of 9eeb6d1

The reproduction runs the same decks on a copy of the unit netlist of 9eeb6d1, which is the same as
that commit's views/gmc_unit.spice byte for byte, at ss_cold_4v2 on seed 201. The results come from

    python studies/hold_latch.py --only reproduce --old WORKTREE

with WORKTREE a checkout of 9eeb6d1, and are in build/hold_latch/reproduce.json.

| Run | Result |
|---|---|
| optran, 0.2 us step, 50 us ramp, to 150 us | hold node 1.2243 V, node 2 0.9980 V |
| DC solution from that start | hold node 1.2243 V, node 2 0.9979 V |
| the optran start continued in auto-zero for 600 us | hold node between 1.2243385 and 1.2243387 V |
| tied to 3.14 V | voided, both attempts |
| tied to VDD | first attempt voided, the retry settled 62.9 us after the release |
| tied to 0 V | voided, both attempts |

The optran of this study did not reproduce the 3.14 V hold. It put the hold node at 1.2243 V, and the
continued transient stayed there for the whole 600 us. The original case came from the unit bench,
whose deck differs from this one (for one, it ran at ngspice's default trtol, where this study runs
at trtol = 1), and the cause of the difference was not run down.

The rail check voided every tied start but one, each on the release state and each on inner nodes
of the sink bank (xu.xbn):

| Start | Attempt | Nodes outside | Farthest |
|---|---|---|---|
| 3.14 V | first | 8 | xu.xbn.n4 at 14.99 V |
| 3.14 V | retry | 8 | xu.xbn.n4 at 13.68 V |
| VDD | first | 7 | xu.xbn.n3 at 6.359 V |
| 0 V | first | 1 | xu.xbn.nref at 12.23 V |
| 0 V | retry | 1 | xu.xbn.nref at 6.789 V |

reproduce.json keeps the error of the last attempt of each start and the first attempt's error of
the VDD start. The first attempts of the 3.14 V and 0 V starts were read from their release.ic with
the same rail check. The VDD start's retry passed every check, with its hold node at 4.19998 V at the
release and node 2 between 0.38 and 2.13 V after it, and it settled on the
1.224339 V of the DC solution.

So on 9eeb6d1 the data shows one high start that settled and no start that latched. Whether the
3.14 V state holds on that unit is not answered, because the start tied at 3.14 V is void.

## Not run

- The probe part (aux current from device probes against an ammeter in series) left ngspice logs in
  build/hold_latch/probe, but no probe.json, so it has no result here.
- The hand part (the settling of the nominal unit against a hand estimate from the hold sweep) was
  never run. There is no hand.json and no folder.
- build/hold_latch/diag314 holds a 3.14 V tied start that saves more nodes. It is not written by the
  study and is not used here.
- Only ss_cold_4v2 and ff_hot were run on the present unit, on one unit alone and not in the
  filter. The filter's powerup bench and its rows startup and startup_mc_hot are separate.
