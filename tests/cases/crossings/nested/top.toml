include = ["tests/cases/crossings/nested/middle.toml"]

[[spec]]
name = "gain_loose"
figure = "amp_gain.gain"
min = 80
