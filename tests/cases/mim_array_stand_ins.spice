* Stand-ins for prim_mim_array with the same ports, 4 pF from TOP to BOT and each plate to ground,
* where the extracted netlist ties its substrate

* top plate 200 fF, bottom plate 30 fF
.subckt mim_top_heavy TOP BOT
C1 TOP BOT 4p
C2 TOP 0 200f
C3 BOT 0 30f
.ends mim_top_heavy

* top plate 30 fF, bottom plate 200 fF
.subckt mim_bottom_heavy TOP BOT
C1 TOP BOT 4p
C2 TOP 0 30f
C3 BOT 0 200f
.ends mim_bottom_heavy
