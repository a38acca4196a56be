include = "tests/cases/crossings/nested/limits.toml"

[[spec]]
name = "gain_high"
figure = "amp_gain.gain"
max = 106

[[spec]]
name = "settle_loose"
figure = "amp_settle.settle_ns"
max = 9
