[[spec]]
name = "gain"
figure = "step.gain_mid"
min = 10.5
max = 9.5
