# switch_ron crossing runs

The switch block `switches` holds S1 and S2, whose throws join P and R to VREF (0.1 V) or to VSS, and S3, whose throws join Q to VCM (0.8 V) or to the summing node and sit in an isolated p-well at VCM. Each throw must settle its load to 1e-4 within the 498 ns that the sizing gives as available, so we take its settling time as Ron x load x ln(1e4). The loads come from `build/sizing.toml` (field `load_ff` of each throw), 1208.33 fF for every S1 and S2 throw and 474.123 fF for each S3 throw.

Sign-off runs the switch_ron testbench at tt, ss_cold and ff_hot only. On 2026-12-24 we ran it at those three corners and at eight points outside them, on the schematic and on the extracted netlist.

## Runs

The figures below come from

```
make JOBS=4 all
signoff extract signoff/frontend.toml switches
PDK_ROOT=<pdk> benches/crossing/switch_ron.sh build/netlist/switches.spice <out>/schematic 4 <bench>
PDK_ROOT=<pdk> benches/crossing/switch_ron.sh build/extracted/switches.spice <out>/extracted 4 <bench>
```

where `<bench>` is `benches/switch_ron.sp` with its line `.param vref=0.1 vcm=0.8` replaced by `.include $ROOT/build/bench/bias.spice`, and `build/bench/bias.spice` holds `.param vref=0.1 vcm=0.8`. Once the testbench takes its bias from that file, the fourth argument is left out. The script stops if the bias file is missing or holds no numeric vref and vcm.

Every point has its own run folder and deck. The deck loads the kit's combined library at the point's process section, sets `.temp` and `vdd`, includes the netlist under test and then the testbench without its title line. ngspice 45 runs with `ngbehavior=hsa`, `ng_nomodcheck` and one thread, four runs at a time.

| netlist | file | sha256, first 16 digits |
| --- | --- | --- |
| schematic | `build/netlist/switches.spice`, equal to `views/netlist/switches.spice` | 144320d7e826798a |
| extracted | `build/extracted/switches.spice`, from `signoff extract` | ea74b84877b4f392 |

The extracted netlist is flat and keeps the schematic's port order (VDD VSS VCM VREF P R Q SUM S1SEL S2SEL S3SEL), which the script checks. It holds the 18 devices at the schematic's sizes and 75 capacitors, and no resistors.

## Results

Ron is in ohm. The worst settling time is taken over the six throws of the point, against 498 ns available. The last column is the greater S3 Ron of the point divided by that of ss_cold on the same netlist.

### Schematic

| point | process | VDD (V) | temp (C) | s1_vref | s1_vss | s2_vref | s2_vss | s3_vcm | s3_sum | worst settle (ns) | S3 / ss_cold |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | 877.9 | 815.3 | 877.9 | 815.3 | 2429.8 | 2429.8 | 10.61 | 0.122 |
| ss_cold | ss | 1.62 | -40 | 931.8 | 831.7 | 931.8 | 831.7 | 19911.6 | 19911.6 | 86.95 | 1.000 |
| ff_hot | ff | 1.98 | 125 | 910.6 | 866.8 | 910.6 | 866.8 | 1443.9 | 1443.8 | 10.13 | 0.073 |
| ff_1v62_125c | ff | 1.62 | 125 | 1125.6 | 1031.3 | 1125.6 | 1031.3 | 3860.2 | 3859.8 | 16.86 | 0.194 |
| ss_1v98_m40c | ss | 1.98 | -40 | 714.4 | 672.2 | 714.4 | 672.2 | 1554.0 | 1554.0 | 7.95 | 0.078 |
| ss_1v62_125c | ss | 1.62 | 125 | 1528.5 | 1381.7 | 1528.5 | 1381.7 | 6217.2 | 6217.2 | 27.15 | 0.312 |
| ff_1v62_m40c | ff | 1.62 | -40 | 701.2 | 638.9 | 701.2 | 638.9 | 6335.8 | 6335.8 | 27.67 | 0.318 |
| sf_1v80_27c | sf | 1.8 | 27 | 824.3 | 770.5 | 824.3 | 770.5 | 2014.5 | 2014.5 | 9.17 | 0.101 |
| fs_1v80_27c | fs | 1.8 | 27 | 940.3 | 866.5 | 940.3 | 866.5 | 3007.3 | 3007.3 | 13.13 | 0.151 |
| sf_1v62_m40c | sf | 1.62 | -40 | 748.9 | 683.1 | 748.9 | 683.1 | 5194.6 | 5194.6 | 22.68 | 0.261 |
| fs_1v62_m40c | fs | 1.62 | -40 | 877.0 | 780.2 | 877.0 | 780.2 | 21245.1 | 21245.1 | 92.77 | 1.067 |

### Extracted

| point | process | VDD (V) | temp (C) | s1_vref | s1_vss | s2_vref | s2_vss | s3_vcm | s3_sum | worst settle (ns) | S3 / ss_cold |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | tt | 1.8 | 27 | 877.9 | 815.3 | 877.9 | 815.3 | 2429.8 | 2429.8 | 10.61 | 0.122 |
| ss_cold | ss | 1.62 | -40 | 931.8 | 831.7 | 931.8 | 831.7 | 19911.6 | 19911.6 | 86.95 | 1.000 |
| ff_hot | ff | 1.98 | 125 | 910.6 | 866.8 | 910.6 | 866.8 | 1443.9 | 1443.8 | 10.13 | 0.073 |
| ff_1v62_125c | ff | 1.62 | 125 | 1125.6 | 1031.3 | 1125.6 | 1031.3 | 3860.2 | 3859.8 | 16.86 | 0.194 |
| ss_1v98_m40c | ss | 1.98 | -40 | 714.4 | 672.2 | 714.4 | 672.2 | 1554.0 | 1554.0 | 7.95 | 0.078 |
| ss_1v62_125c | ss | 1.62 | 125 | 1528.5 | 1381.7 | 1528.5 | 1381.7 | 6217.2 | 6217.2 | 27.15 | 0.312 |
| ff_1v62_m40c | ff | 1.62 | -40 | 701.2 | 638.9 | 701.2 | 638.9 | 6335.8 | 6335.8 | 27.67 | 0.318 |
| sf_1v80_27c | sf | 1.8 | 27 | 824.3 | 770.5 | 824.3 | 770.5 | 2014.5 | 2014.5 | 9.17 | 0.101 |
| fs_1v80_27c | fs | 1.8 | 27 | 940.3 | 866.5 | 940.3 | 866.5 | 3007.3 | 3007.3 | 13.13 | 0.151 |
| sf_1v62_m40c | sf | 1.62 | -40 | 748.9 | 683.1 | 748.9 | 683.1 | 5194.6 | 5194.6 | 22.68 | 0.261 |
| fs_1v62_m40c | fs | 1.62 | -40 | 877.0 | 780.2 | 877.0 | 780.2 | 21245.1 | 21245.1 | 92.77 | 1.067 |

## Findings

- Every throw settles within 498 ns at all eleven points, on both netlists. No point misses.
- The worst point is fs at 1.62 V and -40 C. Both S3 throws show 21.25 kOhm there, 1.067 times the ss_cold figure of 19.91 kOhm, and settle in 92.77 ns, 18.6 % of the time available.
- ss_cold is therefore not the worst case for S3. The kit's fs section moves the nfet_01v8 threshold by +27 mV and its mobility by -5 %, more than its ss section does (+15 mV and -2 %), while it makes the pfet faster. We removed one device of the s3_vcm throw from a copy of the schematic and ran the same deck at 1.62 V and -40 C. The nfet alone gives 31.3 kOhm at fs against 20.5 kOhm at ss, and the pfet alone 66.1 kOhm at fs against 690 kOhm at ss. The pfet recovers only part of what the slower nfet loses.
- S1 and S2 are worst at ss, 1.62 V and 125 C (1528.5 ohm to VREF, 17.01 ns), 1.64 times their ss_cold figure, still far inside the time.
- The extracted netlist gives the schematic's figures to the printed 0.1 ohm at every point. The testbench is a DC sweep, where the extracted capacitors carry no current, and the extracted devices keep the schematic's sizes and diffusion areas.
- borlet predicts 19037.9 ohm for S3 at ss_cold. The simulated ss_cold figure is 1.046 times that, and the fs point at 1.62 V and -40 C is 1.116 times. borlet predicts only the sign-off corners, so the agreement row for switch_ron cannot be judged at the other points.
- The switch block holds no MIM capacitor, so the MIM corners of the crossing list do not bear on this testbench.
