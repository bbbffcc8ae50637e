# sizing stand-in for the OTA crossing script tests
[ota]
cf_units = 61
load_ff = 233.0

[ota.predicted.ff_hot]
gain_vv = 9000.0
gain_db = 79.0849
gain_swing_db = 72.0
gbw_hz = 12000000.0
pm_deg = 70.62

[ota.predicted.ss_cold]
gain_vv = 10000.0
gain_db = 80.0
gain_swing_db = 75.0
gbw_hz = 16000000.0
pm_deg = 67.26

[ota.predicted.tt]
gain_vv = 8000.0
gain_db = 78.0618
gain_swing_db = 70.0
gbw_hz = 12500000.0
pm_deg = 68.01

[ota.crossing.ff_1v62_125c]
gain_vv = 8500.0
gain_db = 78.5884
gain_swing_db = 73.0
gbw_hz = 11000000.0
pm_deg = 71.0

[comparator]
kickback_max_uv = 56.022
