include = "tests/cases/tt/limits.toml"

[[spec]]
name = "comparator_noise_stretch"
figure = "noise.noise_lsb"
max = 0.18
stretch = true

[[spec]]
name = "settling"
figure = "settle.error_lsb"
max = 0.25
