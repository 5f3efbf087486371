* Stand-ins for prim_res_array with the same ports: one resistor for each group between A and B, in
* units of 10 kOhm a segment, so that the tap errors are known by hand

* 14, 1, 2, 4 and 8 segments exactly
.subckt res_exact A T0 T1 T2 T3 B SUB
R0 A T0 140k
R1 T0 T1 10k
R2 T1 T2 20k
R3 T2 T3 40k
R4 T3 B 80k
.ends res_exact

* T3 reads high and the others low
.subckt res_high_t3 A T0 T1 T2 T3 B SUB
R0 A T0 140k
R1 T0 T1 10k
R2 T1 T2 20k
R3 T2 T3 37k
R4 T3 B 82k
.ends res_high_t3

* T3 reads low and the others high
.subckt res_low_t3 A T0 T1 T2 T3 B SUB
R0 A T0 140k
R1 T0 T1 10k
R2 T1 T2 20k
R3 T2 T3 43k
R4 T3 B 78k
.ends res_low_t3

* T0 reads high and the others low
.subckt res_high_t0 A T0 T1 T2 T3 B SUB
R0 A T0 138k
R1 T0 T1 13k
R2 T1 T2 20k
R3 T2 T3 40k
R4 T3 B 80k
.ends res_high_t0

* T0 reads low and the others high
.subckt res_low_t0 A T0 T1 T2 T3 B SUB
R0 A T0 142k
R1 T0 T1 7k
R2 T1 T2 20k
R3 T2 T3 40k
R4 T3 B 80k
.ends res_low_t0
