[[spec]]
name = "gain"
figure = "step.gain_mid"
min = 9.5
max = 10.5
