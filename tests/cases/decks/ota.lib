* OTA MODEL
* The gain follows the level of OUT as a share of the swing, on the parabola through
* gain_low, gain_middle and gain_high at shares -1, 0 and 1. LEVEL is OUT through 1 GOhm
* and 1 F, so the gain is fixed at the operating point and holds over the ac sweep. Each
* pole is 1 Ohm with a capacitor, and OUT sits at VCM plus the second pole's node.
.lib model
.subckt ota_model vdd vss ibias inp inn out params: gain_low=1e4 gain_middle=1e4 gain_high=1e4 pole1=1e3 pole2=1e12
Rlevel out level 1G
Clevel level vss 1
Bfirst vss first i = (v(inp) - v(inn)) * (gain_middle + (v(level) - vcm) / swing * (gain_high - gain_low) / 2 +
+ ((v(level) - vcm) / swing) ** 2 * ((gain_high + gain_low) / 2 - gain_middle))
Rfirst first vss 1
Cfirst first vss {1 / (6.283185307179586 * pole1)}
Bsecond vss second i = v(first)
Rsecond second vss 1
Csecond second vss {1 / (6.283185307179586 * pole2)}
Bout out vss v = vcm + v(second)
.ends
.endl

* TWO POLES
* 1e4 V/V with poles at 13 MHz / sqrt(0.75e8 - 1) = 1501.1 Hz and 13 MHz * sqrt(3), so
* |H| is 1 at 13 MHz exactly. The phase there is -(90 - atan(1501.1 Hz / 13 MHz)) - 30
* degrees, so pm_deg = 60.0066, and gain_db = 80.0000 because 1 Hz lies 2e-6 dB under DC.
.lib two_pole
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model pole1={13e6 / sqrt(0.75e8 - 1)} pole2={13e6 * sqrt(3)}
.ends
.endl

* SWING
* 5000 V/V at share -1, 1e4 V/V at 0 and 8000 V/V at 1, with the poles of two_pole, whose
* gain_db, gbw_hz and pm_deg it keeps. Shares -0.5 and 0.5 give 8375 and 9875 V/V, so the
* least gain is 5000 V/V at the low end, 73.979 dB. The loop leaves OUT short of its share
* by 1 / (1 + gain) of the shift, which lifts that gain by 0.003 dB.
.lib low_end_weaker
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model gain_low=5000 gain_high=8000 pole1={13e6 / sqrt(0.75e8 - 1)}
+ pole2={13e6 * sqrt(3)}
.ends
.endl

* The same with the ends swapped, so the least gain, 5000 V/V, is at the high end.
.lib high_end_weaker
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model gain_low=8000 gain_high=5000 pole1={13e6 / sqrt(0.75e8 - 1)}
+ pole2={13e6 * sqrt(3)}
.ends
.endl

* CROSSING AT THE TOP OF THE SWEEP
* 1e4 V/V with the first pole placed for |H| = 1 at 0.9 GHz (90.0 kHz) and the second at
* 1 THz, so gbw_hz = 9e8 and pm_deg = 180 - atan(0.9 GHz / 90 kHz) - atan(0.9 GHz / 1 THz)
* = 89.954.
.lib crossing_under_1ghz
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model pole1={0.9e9 / sqrt(1e8 / (1 + (0.9e9 / 1e12) ** 2) - 1)}
.ends
.endl

* The same placed for 1.1 GHz, above the sweep, so no crossing is found.
.lib crossing_over_1ghz
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model pole1={1.1e9 / sqrt(1e8 / (1 + (1.1e9 / 1e12) ** 2) - 1)}
.ends
.endl

* CROSSING AT THE BOTTOM OF THE SWEEP
* 1.1 V/V with a pole at 1 kHz: gain_db = 0.828, |H| = 1 at 1 kHz * sqrt(1.1^2 - 1) =
* 458.26 Hz and pm_deg = 180 - atan(0.45826) = 155.380.
.lib gain_over_one
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model gain_low=1.1 gain_middle=1.1 gain_high=1.1
.ends
.endl

* 0.9 V/V is under unit gain at the first frequency already.
.lib gain_under_one
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model gain_low=0.9 gain_middle=0.9 gain_high=0.9
.ends
.endl

* PHASE AT 1 HZ
* 1e4 V/V with the first pole at 1 / tan(5.5 degrees) = 10.385 Hz, so the phase at 1 Hz
* is -5.5 degrees, inside the bench's 6 degrees. gain_db = 20 log10(1e4 cos 5.5 deg) =
* 79.960, |H| = 1 at 103.72 kHz and pm_deg = 90.006.
.lib phase_under_limit
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model pole1={1 / tan(5.5 / 180 * 3.141592653589793)}
.ends
.endl

* The first pole at 1 / tan(6.5 degrees) = 8.776 Hz puts -6.5 degrees at 1 Hz.
.lib phase_over_limit
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model pole1={1 / tan(6.5 / 180 * 3.141592653589793)}
.ends
.endl

* At -1e4 V/V OUT falls with INP, and the phase at 1 Hz is 180 degrees.
.lib inverted
.lib ota.lib model
.subckt ota vdd vss ibias inp inn out
Xmodel vdd vss ibias inp inn out ota_model gain_low=-1e4 gain_middle=-1e4 gain_high=-1e4
.ends
.endl
