include = "signoff/frontend.limits.toml"

# OWN ROWS

[[bench]]
name = "ota_ac"
deck = "benches/ota_ac.sp"

[[spec]]
name = "ota_phase_margin"
figure = "ota_ac.pm_deg"
min = 60
unit = "deg"
cell = "ota"

[[spec]]
name = "ota_swing_gain"
figure = "ota_ac.gain_min_swing_db"
min = 72.7 # least gain over the output swing
unit = "dB"
cell = "ota"

[[spec]]
name = "comparator_kickback"
figure = "comparator_offset.kickback_uv"
max = 70
unit = "uV"
