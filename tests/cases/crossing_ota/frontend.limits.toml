kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ota_gain"
figure = "ota_ac.gain_db"
min = 60
unit = "dB"
cell = "ota"

[[spec]]
name = "ota_gain_agreement"
figure = "ota_ac.gain_per_predicted"
min = 0.7
max = 1.3
