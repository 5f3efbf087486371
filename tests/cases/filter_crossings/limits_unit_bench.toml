[[spec]]
name = "gain"
figure = "unit.gain_mid"
min = 9.5
max = 10.5
