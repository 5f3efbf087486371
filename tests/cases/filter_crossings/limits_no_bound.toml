[[spec]]
name = "gain"
figure = "step.gain_mid"
unit = "V/V"
