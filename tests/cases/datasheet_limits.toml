# Limits of a small front end for the datasheet tests
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -30
res = "high"
cap = "high"

[[spec]]
name = "charge_gain"
figure = "pulse.gain_mv_per_fc"
min = 1.5
unit = "mV/fC"
about = "Charge gain at the follower output"

[[spec]]
name = "output_noise"
figure = "noise.vn_fol_mv"
max = 1.0
unit = "mV"
about = "Output noise at the follower"

[[spec]]
name = "le_jitter_15fc"
figure = "jitter.le_jitter_15fc_ps"
max = 50
unit = "ps"
about = "Leading-edge jitter estimate at 15 fC"

[[spec]]
name = "time_walk_residual"
figure = "model.time_walk_residual_ps"
max = 10
unit = "ps"
about = "Time-walk residual after TOT correction (model)"

[[spec]]
name = "le_jitter_6fc"
figure = "jitter.le_jitter_6fc_ps"
max = 100
unit = "ps"
stretch = true
about = "Leading-edge jitter estimate at 6 fC (stretch)"
