[[spec]]
name = "bw_fastest"
figure = "step.bw_fastest_khz"
min = "5.0"
unit = "kHz"

[[spec]]
name = "bw_slowest"
figure = "step.bw_slowest_khz"
max = 1.0
unit = "kHz"

[[spec]]
name = "supply"
figure = "supply.idd_ua"
max = 60.0
unit = "uA"
