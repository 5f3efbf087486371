resistor divider whose output never reaches 5 V
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.tran 1u 10u
.meas tran trise when v(out)=5
.control
run
.endc
.end
