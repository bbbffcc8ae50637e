# sizing stand-in for the comparator crossing script tests
[comparator]
kickback_max_uv = 56.022
resolve_time_ns = 498.0

[comparator.predicted.ff_hot]
offset_sigma_mv = 3.83311
kickback_uv = 54.92
delay_small_ns = 7.889

[comparator.predicted.ss_cold]
offset_sigma_mv = 3.84396
kickback_uv = 54.03
delay_small_ns = 14.92

[comparator.predicted.tt]
offset_sigma_mv = 3.7855
kickback_uv = 46.9
delay_small_ns = 10.6
