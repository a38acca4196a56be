[[spec]]
name = "gain"
figure = "amp_gain.gain"
min = 90
max = 110

[[spec]]
name = "gain_mc"
figure = "amp_gain.gain"
min = 95
max = 105
samples = 40

[[spec]]
name = "settle"
figure = "amp_settle.settle_ns"
max = 7

[[spec]]
name = "residual"
figure = "amp_xcurrent.x_residual_pct"
stretch = true
min = -4
max = 4

[[spec]]
name = "phase_margin"
figure = "amp_loop.phase_margin_deg"
stretch = true
min = 55

[[spec]]
name = "startup"
figure = "amp_startup.startup_ptat_ratio"
stretch = true
min = 0.9
max = 1.1

[[spec]]
name = "offset"
figure = "term_offset.offset_mv"
min = -5
max = 5
