[[spec]]
name = "gain"
figure = "step.gain_mid
