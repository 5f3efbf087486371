resistor divider that prints a value that is not a number
V1 in 0 1
R1 in out 1k
R2 out 0 3k
.control
op
echo vout = nan
.endc
.end
