# ota_ac crossing runs

The integrator OTA (cell `ota`, ports VDD VSS IBIAS INP INN OUT) takes 2 uA of bias and drives the front end's estimated load. The testbench `benches/ota_ac.sp` holds it as a follower at DC and open loop from 1 Hz up, and reports the DC gain in dB and in V/V, the unity-gain frequency and the phase margin there with OUT at VCM (0.8 V), and the least DC gain over the integrator's swing about VCM (`gain_min_swing_db`).

Sign-off runs this testbench at tt, ss_cold and ff_hot only. On 2026-12-24 we ran it at those three corners and at nine points at the crossings of the supply range (1.62 V to 1.98 V) and the temperature range (-40 C to 125 C), first on the OTA as sized before the swing-gain row and then on the resized OTA.

## Limits

| row | figure | limit | where it is set |
| --- | --- | --- | --- |
| ota_gain | gain_db | at least 60 dB | `signoff/frontend.limits.toml` |
| ota_phase_margin | pm_deg | at least 60 deg | `signoff/frontend.toml` |
| ota_swing_gain | gain_min_swing_db | at least 72.7 dB | `signoff/frontend.toml` |

The script reads each limit from the `min` of its `[[spec]]` row and stops if a row or its `min` is missing. The ratios to borlet's prediction are printed where `build/sizing.toml` has an `[ota.predicted.<corner>]` or `[ota.crossing.<name>]` table of the point's name, and are not judged here.

## Runs

The command is

```
PDK_ROOT=/opt/pdk benches/crossing/ota_ac.sh NETLIST OUT JOBS
```

It exits with 3 when a point misses a row and with 1 when a run, a log or an input is bad.

| run | netlist sha256, first 16 digits | wall time |
| --- | --- | --- |
| first | 38c0027d8b5dc9ff | 4.1 s for the 12 runs, six at a time on 8 cores |
| second | 9c17a65cef2cc6b6 | 4.3 s for the 12 runs, six at a time on 8 cores |

The first run used a checkout of commit 4e58b36 with the new scripts, the sizing and bias file of the OTA before the resize, and a `[[spec]]` row ota_swing_gain with `min = 72.7` added to its `signoff/frontend.toml`. The bias was `vcm=0.8 ibias=2u cload=233f` and the testbench had sha256 f65fb074b4017a61.

## Decks

Every point has its own run folder and deck. The deck takes the cards of the point's process section from the kit's combined library (`.lib tt`, `.lib ss` and so on, without mismatch), with every include given as a whole path. At a point with a res/cap corner, `parameters_res_nom`, `parameters_cap_nom` and the two `res_typical__cap_typical` rescap files are replaced by those of the corner, as sign-off does. The deck then sets `.temp` and `vdd`, includes the netlist, and ends with the testbench without its title line, where the bias file's parameters stand in place of its include. The netlist, bias file, testbench and sizing are copied into the output folder before the first run, so every point reads the same inputs. ngspice 45 runs with `ngbehavior=hsa`, `ng_nomodcheck` and one thread, once a point, with no mismatch and no seed.

The OTA and its testbench hold no kit passive device (the load is an ideal capacitor), so the res/cap corner should change nothing. The summary compares each pair of points that differ only in that corner.

## First run, on the OTA sized before the swing-gain row

A ratio divides by borlet's prediction for the corner of the same name, with gains taken in V/V.

| point | process | VDD (V) | temp (C) | res/cap | gain (dB) | gain (V/V) | GBW (MHz) | PM (deg) | least swing gain (dB) | gain / predicted | GBW / predicted | swing gain / predicted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nom | 80.00 | 9999.8 | 13.880 | 66.53 | 77.93 | 0.949 | 0.989 | 0.990 |
| ss_cold | ss | 1.62 | -40 | low | 79.86 | 9841.8 | 14.993 | 64.58 | 75.31 | 1.087 | 0.989 | 1.054 |
| ff_hot | ff | 1.98 | 125 | low | 78.88 | 8786.6 | 11.685 | 69.23 | 73.64 | 1.015 | 0.988 | 1.258 |
| ff_1v62_125c | ff | 1.62 | 125 | low | 77.20 | 7242.6 | 11.657 | 68.37 | 64.23 | none | none | none |
| ss_1v62_125c | ss | 1.62 | 125 | low | 77.49 | 7487.5 | 11.422 | 67.65 | 62.53 | none | none | none |
| sf_1v62_125c | sf | 1.62 | 125 | low | 77.69 | 7663.0 | 11.674 | 67.33 | 63.67 | none | none | none |
| fs_1v62_m40c | fs | 1.62 | -40 | low | 79.33 | 9260.0 | 15.060 | 65.50 | 75.00 | none | none | none |
| ss_1v98_m40c | ss | 1.98 | -40 | low | 80.64 | 10760.2 | 15.051 | 66.17 | 78.98 | none | none | none |
| ss_1v62_m40c_high | ss | 1.62 | -40 | high | 79.86 | 9841.8 | 14.993 | 64.58 | 75.31 | none | none | none |
| ff_1v98_125c_high | ff | 1.98 | 125 | high | 78.88 | 8786.6 | 11.685 | 69.23 | 73.64 | none | none | none |
| sf_1v80_27c | sf | 1.8 | 27 | nom | 80.42 | 10491.7 | 14.040 | 66.02 | 78.32 | none | none | none |
| fs_1v80_27c | fs | 1.8 | 27 | nom | 79.55 | 9500.0 | 13.697 | 67.13 | 77.41 | none | none | none |

| point | ota_gain, gain >= 60 dB | ota_phase_margin, PM >= 60 deg | ota_swing_gain, least swing gain >= 72.7 dB |
|---|---|---|---|
| tt | yes | yes | yes |
| ss_cold | yes | yes | yes |
| ff_hot | yes | yes | yes |
| ff_1v62_125c | yes | yes | no |
| ss_1v62_125c | yes | yes | no |
| sf_1v62_125c | yes | yes | no |
| fs_1v62_m40c | yes | yes | yes |
| ss_1v98_m40c | yes | yes | yes |
| ss_1v62_m40c_high | yes | yes | yes |
| ff_1v98_125c_high | yes | yes | yes |
| sf_1v80_27c | yes | yes | yes |
| fs_1v80_27c | yes | yes | yes |

Two checks were made on this run.

- Sign-off check. At tt, ss_cold and ff_hot the five figures equal those of sign-off's `ota_ac` logs in `build/signoff/frontend/spec/ota_ac/` on the same netlist, to every printed digit: gain 79.9999, 79.8615 and 78.8765 dB, least swing gain 77.9343, 75.3121 and 73.6431 dB, and phase margin 66.5338, 64.5784 and 69.2286 deg. The ratios agree with sign-off's post lines (gain 0.949, 1.087 and 1.015, GBW 0.989, 0.989 and 0.988). The model cards of the ss_cold deck are the same 18 lines as in sign-off's deck.
- Res/cap check. ss at 1.62 V and -40 C gives the same five figures with res and cap high as with res and cap low (ss_cold), and so does ff at 1.98 V and 125 C against ff_hot. The least phase margin is reported at ss_1v62_m40c_high only because a tie goes to the name that sorts first.

## Misses

- Every point holds ota_gain (least 77.20 dB, ff at 1.62 V and 125 C) and ota_phase_margin (least 64.58 deg, ss at 1.62 V and -40 C).
- ota_swing_gain is missed at all three points at 1.62 V and 125 C: ss with 62.53 dB, sf with 63.67 dB and ff with 64.23 dB, from 8.5 dB to 10.2 dB under 72.7 dB. The sign-off corners pair the low supply with -40 C and the high supply with 125 C, so they do not reach this crossing. ff_hot, at 73.64 dB, is the least of them and holds by 0.94 dB.
- The other points hold the swing row. fs at 1.62 V and -40 C gives 75.00 dB and ss at 1.98 V and -40 C gives 78.98 dB.
- A copy of the deck that also prints the DC gain at each shift shows where the swing gain is lost. At ss, 1.62 V and 125 C the gain is 77.49 dB at VCM and falls to 62.53 dB at +0.35 V (OUT at 1.15 V), against 73.51 dB at -0.35 V. At ff_hot the least is at -0.35 V (73.64 dB), and at ss_cold at +0.35 V (75.31 dB). The top of the swing at low supply and high temperature is therefore the case that the resize must hold.

## Second run

The OTA was resized with a swing of 0.29 V in place of 0.35 V, so CF takes 74 units in place of 61, and with the four crossings ff, ss and sf at 1.62 V and 125 C and fs at 1.62 V and -40 C added to the sizing's corners (doc/ota.md). The testbench now steps OUT over -1, -0.5, 0, 0.5 and 1 times the `swing` parameter of the bias file, and its sha256 is 6ec66e30466c51c0. The bias was `vcm=0.8 swing=0.29 ibias=2u cload=268.64f`, and the run used the working tree with `make JOBS=8 all` and the command above on `build/netlist/ota.spice`.

| point | process | VDD (V) | temp (C) | res/cap | gain (dB) | gain (V/V) | GBW (MHz) | PM (deg) | least swing gain (dB) | gain / predicted | GBW / predicted | swing gain / predicted |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nom | 81.43 | 11785.8 | 11.759 | 60.99 | 80.21 | 1.154 | 1.016 | 1.184 |
| ss_cold | ss | 1.62 | -40 | low | 80.18 | 10213.6 | 12.538 | 60.50 | 78.79 | 0.991 | 1.014 | 1.009 |
| ff_hot | ff | 1.98 | 125 | low | 81.35 | 11676.2 | 10.120 | 63.29 | 78.63 | 0.994 | 1.023 | 1.085 |
| ff_1v62_125c | ff | 1.62 | 125 | low | 80.27 | 10312.5 | 10.096 | 62.53 | 76.27 | 1.012 | 1.023 | 1.108 |
| ss_1v62_125c | ss | 1.62 | 125 | low | 80.44 | 10513.6 | 9.805 | 61.39 | 75.97 | 1.003 | 1.007 | 1.071 |
| sf_1v62_125c | sf | 1.62 | 125 | low | 80.51 | 10607.4 | 10.054 | 61.68 | 76.25 | 1.005 | 1.016 | 1.086 |
| fs_1v62_m40c | fs | 1.62 | -40 | low | 79.86 | 9838.7 | 12.600 | 61.33 | 78.54 | 0.983 | 1.016 | 1.015 |
| ss_1v98_m40c | ss | 1.98 | -40 | low | 80.62 | 10743.3 | 12.579 | 61.63 | 79.53 | none | none | none |
| ss_1v62_m40c_high | ss | 1.62 | -40 | high | 80.18 | 10213.6 | 12.538 | 60.50 | 78.79 | none | none | none |
| ff_1v98_125c_high | ff | 1.98 | 125 | high | 81.35 | 11676.2 | 10.120 | 63.29 | 78.63 | none | none | none |
| sf_1v80_27c | sf | 1.8 | 27 | nom | 81.63 | 12063.1 | 11.884 | 60.75 | 80.42 | none | none | none |
| fs_1v80_27c | fs | 1.8 | 27 | nom | 81.19 | 11469.2 | 11.618 | 61.36 | 79.96 | none | none | none |

Every point holds every row. The least swing gain is 75.97 dB at ss, 1.62 V and 125 C, 3.27 dB above 72.7 dB, and the least phase margin 60.50 deg at ss_cold, 0.50 deg above 60 deg. The res/cap pairs again give the same five figures.

The sizing file also holds borlet's predictions at the four crossings that the OTA is sized at ([ota.crossing] in build/sizing.toml), and the summary now forms the ratios there too. The table above is from a second call of the script on the same inputs after that change, which gave the same figures as the second run. The least swing gain reads 1.015 to 1.108 times its prediction at those crossings, so the prediction is below the simulation at every sized point. The phase margin is 4.4 to 6.1 deg below its prediction there.

Before the testbench followed the swing, the resized OTA was run once with the testbench's earlier fixed steps of 0.35 V, whose run folder was not kept. It gave 71.65 dB at ss, 1.62 V and 125 C, 72.23 dB at sf and 72.63 dB at ff. That is, the resized OTA alone would not hold the row at the old swing, and the smaller swing is what holds it.
