# switch_ron crossing runs

The switch block `switches` holds S1 and S2, whose nfet-only throws join P and R to VREF (0.1 V) or to VSS, and S3, whose transmission-gate throws join Q to VCM (0.8 V) or to the summing node and sit in wells at VCM. Each throw must settle its load to 1e-4 within the 498 ns that the sizing gives as available, so we take its settling time as Ron x load x ln(1e4). The loads come from `build/sizing.toml` (field `load_ff` of each throw), 1208.33 fF for every S1 and S2 throw and 474.123 fF for each S3 throw.

Sign-off runs the switch_ron testbench at tt, ss_cold and ff_hot only. On 2026-12-24 we ran it at those three corners and at eight points outside them, on the schematic and on the netlist extracted with wire resistance.

## Runs

The figures below come from

```
make JOBS=4 all
signoff extract signoff/frontend.toml switches
PDK_ROOT=<pdk> benches/crossing/switch_ron.sh build/netlist/switches.spice <out>/schematic 4
PDK_ROOT=<pdk> benches/crossing/switch_ron.sh build/extracted/switches.spice <out>/extracted 4
```

The testbench takes VREF and VCM from `build/bench/bias.spice`, which `borlet bias` writes from the sizing (`.param vref=0.1 vcm=0.8`). The script stops if that file is missing or holds no numeric vref and vcm.

Every point has its own run folder and deck. The deck loads the kit's combined library at the point's process section, sets `.temp` and `vdd`, includes the netlist under test and then the testbench without its title line. ngspice 45 runs with `ngbehavior=hsa`, `ng_nomodcheck` and one thread, four runs at a time. Each netlist took 12 s to 13 s on 8 cores.

| netlist | file | sha256, first 16 digits |
| --- | --- | --- |
| schematic | `build/netlist/switches.spice`, equal to `views/netlist/switches.spice` | 1e9e005264aeadea |
| extracted | `build/extracted/switches.spice`, from `signoff extract` with `parasitics = "rc"` | 87cabb344a5634d9 |

The extracted netlist is flat and keeps the schematic's port order (VDD VSS VCM VREF P R Q SUM S1SEL S2SEL S3SEL), which the script checks. It holds the 14 devices at the schematic's sizes, their wiring capacitance and 140 wire and contact resistors.

## Results

Ron is in ohm, and settling times are in ns against 498 ns available. The last column of each Ron table is the greater S3 Ron of the point divided by that of ss_cold on the same netlist.

### Schematic

| point | process | VDD (V) | temp (C) | s1_vref (ohm) | s1_vss (ohm) | s2_vref (ohm) | s2_vss (ohm) | s3_vcm (ohm) | s3_sum (ohm) | worst S3 / ss_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | 877.9 | 815.3 | 877.9 | 815.3 | 2429.8 | 2429.8 | 0.122 |
| ss_cold | ss | 1.62 | -40 | 931.8 | 831.7 | 931.8 | 831.7 | 19911.6 | 19911.6 | 1.000 |
| ff_hot | ff | 1.98 | 125 | 910.6 | 866.8 | 910.6 | 866.8 | 1443.9 | 1443.8 | 0.073 |
| ff_1v62_125c | ff | 1.62 | 125 | 1125.6 | 1031.3 | 1125.6 | 1031.3 | 3860.2 | 3859.8 | 0.194 |
| ss_1v98_m40c | ss | 1.98 | -40 | 714.4 | 672.2 | 714.4 | 672.2 | 1554.0 | 1554.0 | 0.078 |
| ss_1v62_125c | ss | 1.62 | 125 | 1528.5 | 1381.7 | 1528.5 | 1381.7 | 6217.2 | 6217.2 | 0.312 |
| ff_1v62_m40c | ff | 1.62 | -40 | 701.2 | 638.9 | 701.2 | 638.9 | 6335.8 | 6335.8 | 0.318 |
| sf_1v80_27c | sf | 1.8 | 27 | 824.3 | 770.5 | 824.3 | 770.5 | 2014.5 | 2014.5 | 0.101 |
| fs_1v80_27c | fs | 1.8 | 27 | 940.3 | 866.5 | 940.3 | 866.5 | 3007.3 | 3007.3 | 0.151 |
| sf_1v62_m40c | sf | 1.62 | -40 | 748.9 | 683.1 | 748.9 | 683.1 | 5194.6 | 5194.6 | 0.261 |
| fs_1v62_m40c | fs | 1.62 | -40 | 877.0 | 780.2 | 877.0 | 780.2 | 21245.1 | 21245.1 | 1.067 |

| point | s1_vref (ns) | s1_vss (ns) | s2_vref (ns) | s2_vss (ns) | s3_vcm (ns) | s3_sum (ns) | worst (ns) | settles in 498 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 9.77 | 9.07 | 9.77 | 9.07 | 10.61 | 10.61 | 10.61 | yes |
| ss_cold | 10.37 | 9.26 | 10.37 | 9.26 | 86.95 | 86.95 | 86.95 | yes |
| ff_hot | 10.13 | 9.65 | 10.13 | 9.65 | 6.31 | 6.30 | 10.13 | yes |
| ff_1v62_125c | 12.53 | 11.48 | 12.53 | 11.48 | 16.86 | 16.86 | 16.86 | yes |
| ss_1v98_m40c | 7.95 | 7.48 | 7.95 | 7.48 | 6.79 | 6.79 | 7.95 | yes |
| ss_1v62_125c | 17.01 | 15.38 | 17.01 | 15.38 | 27.15 | 27.15 | 27.15 | yes |
| ff_1v62_m40c | 7.80 | 7.11 | 7.80 | 7.11 | 27.67 | 27.67 | 27.67 | yes |
| sf_1v80_27c | 9.17 | 8.58 | 9.17 | 8.58 | 8.80 | 8.80 | 9.17 | yes |
| fs_1v80_27c | 10.46 | 9.64 | 10.46 | 9.64 | 13.13 | 13.13 | 13.13 | yes |
| sf_1v62_m40c | 8.33 | 7.60 | 8.33 | 7.60 | 22.68 | 22.68 | 22.68 | yes |
| fs_1v62_m40c | 9.76 | 8.68 | 9.76 | 8.68 | 92.77 | 92.77 | 92.77 | yes |

### Extracted

| point | process | VDD (V) | temp (C) | s1_vref (ohm) | s1_vss (ohm) | s2_vref (ohm) | s2_vss (ohm) | s3_vcm (ohm) | s3_sum (ohm) | worst S3 / ss_cold |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | 1122.3 | 1069.0 | 1122.5 | 1069.2 | 2647.3 | 2648.6 | 0.131 |
| ss_cold | ss | 1.62 | -40 | 1176.2 | 1085.3 | 1176.4 | 1085.5 | 20142.4 | 20143.8 | 1.000 |
| ff_hot | ff | 1.98 | 125 | 1155.1 | 1120.5 | 1155.2 | 1120.7 | 1641.5 | 1642.6 | 0.082 |
| ff_1v62_125c | ff | 1.62 | 125 | 1370.0 | 1285.0 | 1370.2 | 1285.2 | 4031.4 | 4032.1 | 0.200 |
| ss_1v98_m40c | ss | 1.98 | -40 | 958.8 | 925.8 | 959.0 | 926.0 | 1797.0 | 1798.4 | 0.089 |
| ss_1v62_125c | ss | 1.62 | 125 | 1773.0 | 1635.4 | 1773.2 | 1635.6 | 6388.4 | 6389.5 | 0.317 |
| ff_1v62_m40c | ff | 1.62 | -40 | 945.6 | 892.6 | 945.8 | 892.8 | 6559.2 | 6560.6 | 0.326 |
| sf_1v80_27c | sf | 1.8 | 27 | 1068.7 | 1024.2 | 1068.9 | 1024.4 | 2250.0 | 2251.3 | 0.112 |
| fs_1v80_27c | fs | 1.8 | 27 | 1184.7 | 1120.2 | 1184.9 | 1120.4 | 3198.8 | 3200.0 | 0.159 |
| sf_1v62_m40c | sf | 1.62 | -40 | 993.3 | 936.8 | 993.5 | 937.0 | 5437.6 | 5439.0 | 0.270 |
| fs_1v62_m40c | fs | 1.62 | -40 | 1121.4 | 1033.9 | 1121.6 | 1034.1 | 21416.5 | 21417.7 | 1.063 |

| point | s1_vref (ns) | s1_vss (ns) | s2_vref (ns) | s2_vss (ns) | s3_vcm (ns) | s3_sum (ns) | worst (ns) | settles in 498 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 12.49 | 11.90 | 12.49 | 11.90 | 11.56 | 11.57 | 12.49 | yes |
| ss_cold | 13.09 | 12.08 | 13.09 | 12.08 | 87.96 | 87.96 | 87.96 | yes |
| ff_hot | 12.85 | 12.47 | 12.86 | 12.47 | 7.17 | 7.17 | 12.86 | yes |
| ff_1v62_125c | 15.25 | 14.30 | 15.25 | 14.30 | 17.60 | 17.61 | 17.61 | yes |
| ss_1v98_m40c | 10.67 | 10.30 | 10.67 | 10.31 | 7.85 | 7.85 | 10.67 | yes |
| ss_1v62_125c | 19.73 | 18.20 | 19.73 | 18.20 | 27.90 | 27.90 | 27.90 | yes |
| ff_1v62_m40c | 10.52 | 9.93 | 10.53 | 9.94 | 28.64 | 28.65 | 28.65 | yes |
| sf_1v80_27c | 11.89 | 11.40 | 11.90 | 11.40 | 9.83 | 9.83 | 11.90 | yes |
| fs_1v80_27c | 13.18 | 12.47 | 13.19 | 12.47 | 13.97 | 13.97 | 13.97 | yes |
| sf_1v62_m40c | 11.05 | 10.43 | 11.06 | 10.43 | 23.75 | 23.75 | 23.75 | yes |
| fs_1v62_m40c | 12.48 | 11.51 | 12.48 | 11.51 | 93.52 | 93.53 | 93.53 | yes |

## Findings

- Every throw settles within 498 ns at all eleven points, on both netlists. No point misses.
- The worst point is fs at 1.62 V and -40 C. On the extracted netlist S3 shows 21.42 kOhm there, 1.063 times its ss_cold figure of 20.14 kOhm, and settles in 93.5 ns, 19 % of the time available. The schematic gives 21.25 kOhm, 1.067 times its ss_cold figure.
- ss_cold is therefore not the worst case for S3. The kit's fs section moves the nfet_01v8 threshold by +27 mV and its mobility by -5 %, more than its ss section does (+15 mV and -2 %), while it makes the pfet faster. In an earlier run of the same deck on a copy of the schematic with one device of the s3_vcm throw removed, at 1.62 V and -40 C, the nfet alone gave 31.3 kOhm at fs against 20.5 kOhm at ss, and the pfet alone 66.1 kOhm at fs against 690 kOhm at ss. The pfet recovers only part of what the slower nfet loses.
- S1 and S2 are worst at ss, 1.62 V and 125 C (1773 ohm to VREF on the extracted netlist, 19.7 ns), 1.51 times their ss_cold figure, still far inside the time.
- The extracted netlist adds 240 ohm to 250 ohm to every S1 and S2 throw and 170 ohm to 230 ohm to S3, the contacts, diffusion and wiring of the two terminals of each finger. borlet's prediction includes an estimate of them (114 ohm a terminal for the nfet).
- borlet predicts 19,253 ohm for S3 at ss_cold. The extracted ss_cold figure is 1.046 times that, and the fs point at 1.62 V and -40 C is 1.112 times. borlet predicts only the sign-off corners, so the agreement row for switch_ron is not judged at the other points.
- The switch block holds no MIM capacitor, so the MIM corners of the crossing list do not bear on this testbench.
