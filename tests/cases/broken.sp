resistor divider with a malformed resistor line
V1 in 0 1
R1 in out
R2 out 0 3k
.tran 1u 10u
.meas tran vout avg v(out)
.control
run
.endc
.end
