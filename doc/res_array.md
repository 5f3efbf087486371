# Resistor array

The resistor array is the primitive behind R(b), R1, R1' and the bias resistors. It places
res_xhigh_po unit segments side by side, links them head to head on metal1 so that the string
snakes up and down, and brings a metal1 tap out wherever a code switch or a port joins the string.
Every segment is the unit of the plan, 0.69 um wide and 17.415 um long, about 55 kOhm, so that all
resistors of the filter are counts of one segment. The test cell is prim_res_array, built from
aucgmc/params/prim_res_array.toml.

The test cell is the lower part of R(b): 14 fixed segments next to OUT, then the switched groups of
bits 0 to 3 (1, 2, 4 and 8 segments) next to VREF, 29 segments in all. A tap sits at every group
boundary.

## Ports

| Port | Function | Segments below it, to B |
|---|---|---|
| A | OUT end, the free head of segment 1 | 29 |
| T0 | between the 14 fixed segments and bit 0 | 15 |
| T1 | between bit 0 and bit 1 | 14 |
| T2 | between bit 1 and bit 2 | 12 |
| T3 | between bit 2 and bit 3 | 8 |
| B | VREF end, the free head of segment 29 | 0 |
| SUB | body terminal of every segment, the dummies and the guard ring | |

Bit i's group lies between Ti and the next tap, and bit 3's between T3 and B, so a bit switch
closes across two neighbouring ports. The taps are given in the parameter file as counts of
segments from A. A tap at A or B, two taps on one node, or a tap name that SPICE would read as A,
B, SUB or an inner node (n1, n2 and so on) is refused.

## Sizes

| Quantity | Value | Source |
|---|---|---|
| Segment width | 0.69 um | one of the kit's res_xhigh_po widths 0.35, 0.69, 1.41, 2.85 and 5.73 um |
| Segment length l | 17.415 um | the unit segment, 54.93 kOhm at tt and 27 C |
| Drawn body | 17.255 um | Magic extracts l 0.16 um longer than the body between the heads |
| Head | 0.69 x 2.16 um | licon.1c plus li.5, one 0.19 x 2.0 um contact slot |
| Spacing | 0.48 um | the spacing of the kit's own res_xhigh_po generator |
| Dummies | one at each end | |
| Ring spacing | 0.5 um | past poly.9 (0.48 um) |

The list of widths comes from the kit's resistor models, which define the subcircuits
sky130_fd_pr__res_xhigh_po_0p35 to _5p73 and nothing between them, and Magic's extraction rules
name the same five widths. A width off that list (for example 0.70 um), a length below the 0.5 um
that the kit's Magic device allows, a spacing below the 0.21 um of poly.2, no segments or no
dummies are refused with the parameter named.

Poly.2 would allow 0.21 um between segments, which makes the array 23 % narrower. We kept the
0.48 um that the kit's own generator draws, because the array is small against its area budget
(see Layout). The spacing is a parameter, so a later array can take the narrower pitch.

## Layout

Each segment is a res_xhigh_po body (Magic's xres, which writes poly with the URPM and PSDM
implants and the POLYRES marker) between two contacted heads (xpc). Magic cuts one 0.19 x 2.0 um
licon slot in each head. A column of five mcons joins the head's li to a metal1 pad of the head's
size. Segment 1 runs up from A, and the links between neighbouring heads alternate top and bottom,
so the string snakes across the array and ends at B on top of segment 29. Each link is one metal1
rectangle over both heads and the gap between them, and a tap is a label on its link.

A dummy segment with the same heads stands at each end of the row, so that the outer live
segments see the same poly neighbourhood as the inner ones. Both heads of each dummy are strapped
on metal1 and run into the near side wall of the ring, so the dummies sit on SUB with no floating
poly. The netlist lists them as XD1 and XD2 with all three terminals on SUB, and LVS matches them.

The array sits in one p+ tap ring from guard_ring.enclose, labelled SUB. A precision poly string
is normally ringed, and here the ring also gives the model's body terminal one labelled node, so
that the extracted netlist carries SUB on every segment. The ring is contacted on li and metal1 all
round, and no tap stripes are needed because the array holds no diffusion.

The cell measures 37.61 x 23.40 um in the build report (build/reports/prim_res_array.size), and
signoff gives its area as 905.16 um2, or 31 um2 per live segment with the dummies and the ring. The
core pitch is 1.17 x 21.58 um, 25 um2 a segment, so 500 segments in long rows come to about
13,000 um2 against the 22,000 um2 that the plan's area budget gives them.

## Testbench

The bench holds B at 1.35 V, the filter's VREF, pushes 0.2 uA into A and ties SUB to ground. A then
sits 0.27 to 0.37 V above B, inside the swing of OUT, so the string runs at the common level it has
in the filter. It has no supply.

| Figure | Meaning |
|---|---|
| r_total | (V(A) - V(B)) / 0.2 uA, in ohm |
| ratio_t0 to ratio_t3 | (V(Ti) - V(B)) / (V(A) - V(B)), the share of the string below the tap |
| err_t0 to err_t3 | ratio / (count / 29) - 1, with the count of segments below the tap |
| err_worst | the tap error of largest magnitude, with its sign |

err_worst is taken in the deck, as the largest magnitude times the sign of the error that reaches
it. Of two errors of equal magnitude and opposite sign the positive one is printed.

## Limits

G = K(g) R(b) / R1 and fc = 1 / (2 pi R(b) C), so a string that departs from its segment counts
moves gain and bandwidth alike. The gain budget at mid-scale spends 3.3 % of its 5 %, and the
1.7 % left is given to the segment ratio: 0.5 % of systematic error and 1.2 % of mismatch at
3 sigma on R(128) / R1. The bandwidth span keeps about 15 % margin, so the gain sets the limits.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| res_array_err | err_worst | within 0.5 % | tt, ss_cold, ff_hot |
| res_array_err_mc | err_t3 | mean + 3 sigma at most 2.2 % | tt, 30 samples |
| res_array_err_mc_neg | err_t3 | mean - 3 sigma at least -2.2 % | tt, 30 samples |
| res_array_total_tt | r_total | 1.5772 to 1.6090 MOhm | tt |
| res_array_total_ss_cold | r_total | 1.8135 to 1.8500 MOhm | ss_cold |
| res_array_total_ff_hot | r_total | 1.3400 to 1.3669 MOhm | ff_hot |

For the Monte Carlo limit, 1.2 % at 3 sigma on R(128) / R1 (142 segments against 54) allows one
segment a sigma of 0.4 % / sqrt(1/142 + 1/54) = 2.5 %. With n of 29 segments below a tap, its
ratio spreads sqrt((29 - n) / (29 n)) times one segment, which is largest at T3 (0.30 for n = 8),
so T3 may reach 3 x 0.30 x 2.5 % = 2.26 %, rounded inwards to 2.2 %.

The total rows hold r_total within 1 % of 29 segments of the model card (segments.segment_ohms) at
the corner's sheet resistance and temperature, with the body at its 25 C value, because ngspice-45
drops the body's temperature coefficients. One segment more or less moves the total 3.4 %. Each
corner has its own hand value, so each row names one corner. All rows were written before their
first run.

## Results

From `signoff run signoff/prims.toml` and `signoff sim signoff/prims.toml res_array` on the
extracted netlist.

| Figure | Hand value | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| r_total (MOhm) | 1.5931, 1.8318, 1.3535 | 1.5918 | 1.8303 | 1.3524 |
| ratio_t0 | 0.51724 | 0.51726 | 0.51727 | 0.51726 |
| ratio_t1 | 0.48276 | 0.48278 | 0.48278 | 0.48278 |
| ratio_t2 | 0.41379 | 0.41381 | 0.41382 | 0.41381 |
| ratio_t3 | 0.27586 | 0.27588 | 0.27588 | 0.27588 |
| err_t0 | 0 | 4.09e-5 | 4.70e-5 | 3.47e-5 |
| err_t1 | 0 | 4.40e-5 | 5.06e-5 | 3.74e-5 |
| err_t2 | 0 | 4.98e-5 | 5.73e-5 | 4.24e-5 |
| err_t3 | 0 | 6.15e-5 | 7.08e-5 | 5.23e-5 |
| err_worst | 0 | 6.15e-5 | 7.08e-5 | 5.23e-5 |

Every row is met. The totals sit 0.08 % below the hand values at each corner, which is the model's
substrate term. It lowers a segment by about 0.05 % per volt between its r1 head and SUB, so with
SUB at ground the segments near B read a little higher than those near A, and every tap error is
positive and grows as the tap nears B. The wiring adds nothing that shows, because the extraction
carries capacitance only and a metal1 link is a few ohms against 55 kOhm.

The Monte Carlo at tt over 30 samples, with the kit's mismatch models, gives these spreads. The
hand sigma takes the model card's 4.64 % / sqrt(w l) = 1.34 % for one segment.

| Figure | Sigma | Hand sigma | Range over 30 samples |
|---|---|---|---|
| err_t0 | 0.253 % | 0.240 % | -0.692 % to 0.459 % |
| err_t1 | 0.272 % | 0.258 % | -0.780 % to 0.461 % |
| err_t2 | 0.290 % | 0.296 % | -0.782 % to 0.511 % |
| err_t3 | 0.394 % | 0.403 % | -0.827 % to 0.719 % |
| r_total | 3.88 kOhm (0.24 %) | 0.25 % | 1.5858 to 1.6004 MOhm |

The rows on err_t3 read a mean of -0.10 %, and mean plus and minus 3 sigma of 1.08 % and -1.29 %
against 2.2 %. A segment's mismatch in silicon would have to be 1.8 times the model's before they
fail.

## Temperature

The model card gives the body a temperature coefficient (tc1 = -1.47e-3 - 5e-7 * rs, tc2 = 2.7e-6,
from 25 C) that ngspice-45 does not apply, so a segment simulates near its 25 C value at every
temperature, and only the two heads follow their own coefficients. We compared one segment from an
ngspice operating point with segments.segment_ohms at tt, with the body coefficient left out
(body_tc=False) and applied (body_tc=True). The operating point is the deck of run_segments in
tests/test_segments.py, 10 mV across one segment from segments.string_netlist, run with seg_scale
at 1 and at segments.body_factor(T, "nom"). seg_scale is the segment-length temperature scale of
that netlist: it multiplies the body length, so a run carries the body coefficient that ngspice
drops. The last column is the bench on the extracted cell (`signoff sim signoff/prims.toml
res_array --corner tt --at temp=-40,125`), r_total / 29.

| Temperature | Hand, body_tc=False | ngspice, seg_scale 1 | Hand, body_tc=True | ngspice, seg_scale = body factor | Bench, r_total / 29 |
|---|---|---|---|---|---|
| -40 C | 54,929 | 54,929 | 64,344 | 64,344 | 54,886 |
| 27 C | 54,934 | 54,934 | 54,664 | 54,664 | 54,890 |
| 125 C | 54,902 | 54,902 | 42,857 | 42,857 | 54,859 |

Resistances are in ohm. ngspice gives the body_tc=False value, and agrees with the hand value to
the ohm in both forms. The model card puts a segment 1.17 times higher at -40 C and 0.78 times
lower at 125 C than ngspice does. The bench reads 0.08 % below the plain segment because of the
substrate term above. The cell's netlist keeps l as a fixed number so that LVS can compare it, so
it has no seg_scale, and a temperature-scaled run on the extracted netlist must scale the l of
every res_xhigh_po instance itself.

## Tests

The unit tests refuse a width just off the kit's list (0.70 um, with 0.69 um accepted), a length
of 0.495 um, a spacing of 0.205 um, no segments, no dummies, taps at A, at B and on one node, a
garbled parameter file and every missing parameter. They check that every port is labelled once
on metal1, that the netlist has no m and a fixed l, and that each tap sits on the link after its
segment. The bench reads stand-in strings of ideal resistors as calculated by hand, with the worst
error at the first and at the last tap and of either sign, and the real cell at tt gives each ratio
within 5e-4 of count / 29 and r_total within 0.3 % of 29 x segments.segment_ohms(27, "nom",
body_tc=False).
