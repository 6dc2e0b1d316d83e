[[spec]]
name = "gain"
figure = "amp.gain"
min = 3

[[spec]]
name = "noise"
figure = "amp.noise"
max = 0.25
unit = "LSB"
