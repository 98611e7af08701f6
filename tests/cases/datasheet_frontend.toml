include = "datasheet_limits.toml"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "jitter"
deck = "benches/jitter.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "model"
command = "python3 -m gougetiming.model_bench"

[[bench]]
name = "burst"
deck = "benches/burst.sp"

[[spec]]
name = "switch_overdrive"
figure = "dc.switch_rf0_overdrive_v"
min = 0.25
unit = "V"
at = {ib = [0, 3]}
about = "Overdrive of the RF0 branch switch while on"

[[spec]]
name = "baseline_spread"
figure = "pulse.baseline_v"
max = 0.005
unit = "V"
samples = 20
statistic = "sigma"
about = "Standard deviation of the discriminator baseline over 20 mismatch samples at tt"
