include = "signoff/frontend.limits.toml"

# OWN ROWS

[[bench]]
name = "comparator_offset"
deck = "benches/comparator_offset.sp"

[[spec]]
name = "comparator_hysteresis"
figure = "comparator_offset.hysteresis_mv"
max = 0.070
unit = "mV"
cell = "comparator"

[[spec]]
name = "comparator_kickback"
figure = "comparator_offset.kickback_uv"
max = 70 # in every sample
unit = "uV"
cell = "comparator"
