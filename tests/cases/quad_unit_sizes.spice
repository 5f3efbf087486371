* prim_quad_n at the unit's own sizes: one 0.5 x 20 um device a side on the larger tail and one
* 1.0 x 20 um device a side on the smaller, as the auxiliary path of the transconductor unit has them
.subckt prim_quad_n APLUS AMINUS NL NR NA VSS
XMNA NL APLUS tab VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20.0
XMNB NR AMINUS tab VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=20.0
XMNC NL AMINUS tcd VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=20.0
XMND NR APLUS tcd VSS sky130_fd_pr__nfet_g5v0d10v5 W=1.0 L=20.0
XMTAB0 tab NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20.0
XMTAB1 tab NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20.0
XMTCD0 tcd NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=20.0
.ends prim_quad_n
