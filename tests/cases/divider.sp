resistor divider, 1 V across 1k over 3k
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.tran 1u 10u
.meas tran vout avg v(out)
.control
run
.endc
.end
