* Stand-ins for prim_tg with the same ports, each a resistance from A to B that ignores the gates

* 4.7 kOhm at every level
.subckt tg_resistor A B ON ONB VDD VSS
R1 A B 4.7k
.ends tg_resistor

* 1 kOhm x (1 + V(A)), largest at the top of the sweep
.subckt tg_rising A B ON ONB VDD VSS
B1 A B I = {v(A, B) / (1k * (1 + v(A)))}
.ends tg_rising

* 1 kOhm x (4 - V(A)), largest at the bottom of the sweep
.subckt tg_falling A B ON ONB VDD VSS
B1 A B I = {v(A, B) / (1k * (4 - v(A)))}
.ends tg_falling
