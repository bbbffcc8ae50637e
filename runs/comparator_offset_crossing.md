# comparator_offset crossing runs

The comparator decides the sign of the integrator output against VCM (0.8 V) once per clock period of 1000 ns and must resolve 0.1 mV within 498 ns. The testbench `benches/comparator_offset.sp` finds the trip points after a low and after a high decision by bisection, each to 1 uV, and reports the offset as their mean, the hysteresis as their difference, the decision delay at 1 mV and 0.1 mV of overdrive (`delay_ns`, `delay_small_ns`), and the largest kick on the integrator output's estimated capacitance (`cint`, 409.422 fF in the first two runs and 449.041 fF in the third).

Sign-off runs this testbench at tt, ss_cold and ff_hot only, with 40 mismatch samples each. On 2026-12-24 we ran it with 20 mismatch samples (seeds 1 to 20) at those three corners and at ten points outside them, on the schematic netlist, three times. The first run missed the kick limit at sf, 1.62 V and 125 C. The sizing's kick margin was raised for it, and the second run, on the resized comparator, holds every limit at every point. The third run followed the OTA's resize, which gave CF 74 units in place of 61, a larger integrator output and tighter kick and hysteresis rows, on the same comparator.

## Runs

| run | netlist sha256, first 16 digits | design | wall time |
| --- | --- | --- | --- |
| first | 4ce4f42d174b8358 | kick_margin = 1.25, kick capacitors 2 fingers of 4 um, 100.8 um2 | 10 min 58 s, four runs at a time at lowered priority on 8 cores shared with other jobs |
| second | 326767d7d8af85a0 | kick_margin = 1.6, kick capacitors 4 fingers of 4 um, 117.2 um2 | 6 min 23 s, eight runs at a time |
| third | 326767d7d8af85a0 | as the second, with `cint=449.041f` and the limits read from the specification's rows | 4 min 12 s, eight runs at a time |

The first two runs used the testbench with sha256 521f19f8908b3aff and the bias of `build/bench/bias.spice` (`vcm=0.8 ibias=2u cint=409.422f tclk=1000n`), with the commands

```
make JOBS=8 all
PDK_ROOT=/opt/pdk benches/crossing/comparator_offset.sh build/netlist/comparator.spice OUT JOBS 20
```

Both netlists hold only nfet_01v8 and pfet_01v8 devices, with the output inverters ahead of the NAND latch.

## Sample decks

Each point and seed has its own run folder and deck, built the way sign-off builds one mismatch sample. The deck takes the cards of the `_mm` section of the point's process from the kit's combined library (`.param MC_MM_SWITCH=1`, the process's `parameters_fet` file, the res and cap parameter files and the model files), with every include given as a whole path. At a point with a res/cap corner, `parameters_res_nom`, `parameters_cap_nom` and the two `res_typical__cap_typical` rescap files are replaced by those of the corner. The deck then sets `.option seed`, `.temp` and `vdd`, includes the netlist, and ends with the testbench without its title line, where the bias file's parameters stand in place of its include. The netlist, bias file and testbench are copied into the output folder before the first run, so that every sample reads the same inputs. ngspice 45 runs with `ngbehavior=hsa`, `ng_nomodcheck` and one thread.

Two checks were made on the results of the first run.

- Seed check. The crossing point ss_cold (ss, 1.62 V, -40 C, res and cap low) gave the same seven figures for each of seeds 1 to 20 as sign-off's run of ss_cold samples 1 to 20 on the same netlist (`signoff sim signoff/frontend.toml comparator_offset --corner ss_cold --schematic --samples 40`). Seed 1 gave offset 2.86163 mV, hysteresis 0.00854492 mV, delay 18.5419 ns, delay_small 20.2169 ns, kick 47.5856 uV and trip points 2.85736 mV and 2.86591 mV in both.
- Res/cap check. ss at 1.62 V and -40 C with res and cap high gave the same seven figures as with res and cap low (ss_cold) for each of the 20 seeds, and so did the same point with the nominal files. ff at 1.98 V and 125 C with res and cap high gave the same figures as ff_hot for each seed. The comparator holds only nfet_01v8 and pfet_01v8 devices, which the passive corners leave unchanged. The second run shows the same equalities in its table below.

The mismatch draws of a seed depend on the netlist's devices, so a seed gives other samples in the second run than in the first.

## First run

Every limit held at every point except the kick at sf, 1.62 V and 125 C, where 14 of the 20 samples exceeded 70 uV. The greatest kick there was 76.52 uV (seed 5), and the least 65.89 uV. Next came ff at 1.62 V and 125 C with 58.64 uV and ss at 1.62 V and 125 C with 54.25 uV, while the sign-off corners reached at most 49.44 uV (ss_cold). borlet had predicted at most 54.9 uV (ff_hot), so the sf point kicked 1.39 times the greatest prediction, against 0.87 to 1.02 times at the sign-off corners. The greatest hysteresis was 0.04822 mV (ss_cold, seed 19) and the greatest offset sigma 4.068 mV (ff, 1.62 V, 125 C).

At sf, 1.62 V and 125 C the preamplifier output sits at 0.514 V with CLK low, and the rising clock edge lifts it by 28 mV in a transient of the first netlist without mismatch, against 22 mV at ss_cold. The input pair's gate-drain capacitance there is also the largest of the points looked at (0.119 fF a finger in the operating point, against 0.083 fF at ss_cold), so more of that kick reaches INP. The tables hold no sf process, so borlet cannot size at this point. We raised kick_margin from 1.25 to 1.6, which sizes the kick to 43.8 uV at the sign-off corners, and borlet chose four kick capacitor fingers in place of two and a 1 um tail and bias diode in place of 3 um.

## Second run

The offset sigma is the sample standard deviation (n - 1) of the 20 offsets of a point. A ratio divides by borlet's prediction in `build/sizing.toml` for the corner of the same name, which exists for tt, ss_cold and ff_hot only. Each maximum is taken over the 20 samples, with the seed that gave it.

| point | process | VDD (V) | temp (C) | res/cap | samples | offset sigma (mV) | sigma / predicted | max hysteresis (mV) | seed | max kick (uV) | seed | max kick / predicted | max delay_small (ns) | seed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nom | 20 | 3.572 | 0.947 | 0.03052 | 13 | 33.65 | 18 | 1.057 | 16.61 | 2 |
| ss_cold | ss | 1.62 | -40 | low | 20 | 3.824 | 1.007 | 0.01892 | 4 | 37.56 | 18 | 0.955 | 20.72 | 2 |
| ff_hot | ff | 1.98 | 125 | low | 20 | 3.654 | 0.955 | 0.02014 | 2 | 34.55 | 18 | 0.930 | 16.49 | 2 |
| ss_1v62_m40c | ss | 1.62 | -40 | nom | 20 | 3.824 | - | 0.01892 | 4 | 37.56 | 18 | - | 20.72 | 2 |
| ff_1v62_125c | ff | 1.62 | 125 | nom | 20 | 3.670 | - | 0.01160 | 14 | 43.29 | 18 | - | 15.39 | 2 |
| ss_1v62_125c | ss | 1.62 | 125 | nom | 20 | 3.625 | - | 0.02258 | 5 | 40.32 | 18 | - | 17.25 | 2 |
| sf_1v62_125c | sf | 1.62 | 125 | nom | 20 | 3.663 | - | 0.02502 | 16 | 57.90 | 18 | - | 14.64 | 2 |
| fs_1v62_m40c | fs | 1.62 | -40 | nom | 20 | 3.737 | - | 0.00671 | 12 | 31.75 | 18 | - | 19.39 | 2 |
| ss_1v98_m40c | ss | 1.98 | -40 | nom | 20 | 3.627 | - | 0.02197 | 3 | 27.89 | 18 | - | 19.78 | 2 |
| ss_1v62_m40c_high | ss | 1.62 | -40 | high | 20 | 3.824 | - | 0.01892 | 4 | 37.56 | 18 | - | 20.72 | 2 |
| ff_1v98_125c_high | ff | 1.98 | 125 | high | 20 | 3.654 | - | 0.02014 | 2 | 34.55 | 18 | - | 16.49 | 2 |
| sf_1v80_27c | sf | 1.8 | 27 | nom | 20 | 3.568 | - | 0.01648 | 5 | 35.86 | 18 | - | 15.34 | 2 |
| fs_1v80_27c | fs | 1.8 | 27 | nom | 20 | 3.597 | - | 0.02319 | 8 | 32.09 | 18 | - | 18.45 | 2 |

The limits are an offset sigma of at most 5 mV, and in every sample a hysteresis of at most 0.070 mV, a kick of at most 70 uV and a delay_small of at most 498 ns. The count gives the samples over a limit.

| point | sigma <= 5 mV | hysteresis <= 0.07 mV | samples over | kick <= 70 uV | samples over | delay_small <= 498 ns | samples over |
|---|---|---|---|---|---|---|---|
| tt | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_cold | yes | yes | 0 | yes | 0 | yes | 0 |
| ff_hot | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v62_m40c | yes | yes | 0 | yes | 0 | yes | 0 |
| ff_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |
| sf_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |
| fs_1v62_m40c | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v98_m40c | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v62_m40c_high | yes | yes | 0 | yes | 0 | yes | 0 |
| ff_1v98_125c_high | yes | yes | 0 | yes | 0 | yes | 0 |
| sf_1v80_27c | yes | yes | 0 | yes | 0 | yes | 0 |
| fs_1v80_27c | yes | yes | 0 | yes | 0 | yes | 0 |

## Third run

The OTA's swing went from 0.35 V to 0.29 V, so CF has 74 units and the integrator output carries 449.041 fF (`cint` in `build/bench/bias.spice`). The smaller T2 step tightens the own rows to a kick of at most 57.7 uV and a hysteresis of at most 0.0577 mV. The script now reads those two limits and the 5 mV offset limit from the `max` of their `[[spec]]` rows in `signoff/frontend.toml` and `signoff/frontend.limits.toml`, in place of the 70 uV and 0.070 mV it held before. The comparator netlist and the testbench are those of the second run. A first call of the script at the new bias, before it read the rows, gave the same figures for every point.

| point | process | VDD (V) | temp (C) | res/cap | samples | offset sigma (mV) | sigma / predicted | max hysteresis (mV) | seed | max kick (uV) | seed | max kick / predicted | max delay_small (ns) | seed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nom | 20 | 3.571 | 0.947 | 0.02930 | 6 | 31.59 | 18 | 1.088 | 16.60 | 2 |
| ss_cold | ss | 1.62 | -40 | low | 20 | 3.823 | 1.007 | 0.01709 | 4 | 35.22 | 18 | 0.982 | 20.65 | 2 |
| ff_hot | ff | 1.98 | 125 | low | 20 | 3.653 | 0.955 | 0.01282 | 18 | 31.77 | 18 | 0.937 | 16.46 | 2 |
| ss_1v62_m40c | ss | 1.62 | -40 | nom | 20 | 3.823 | - | 0.01709 | 4 | 35.22 | 18 | - | 20.65 | 2 |
| ff_1v62_125c | ff | 1.62 | 125 | nom | 20 | 3.670 | - | 0.01404 | 18 | 39.84 | 18 | - | 15.15 | 2 |
| ss_1v62_125c | ss | 1.62 | 125 | nom | 20 | 3.626 | - | 0.02625 | 6 | 37.11 | 18 | - | 17.20 | 2 |
| sf_1v62_125c | sf | 1.62 | 125 | nom | 20 | 3.664 | - | 0.02197 | 17 | 53.29 | 18 | - | 14.63 | 2 |
| fs_1v62_m40c | fs | 1.62 | -40 | nom | 20 | 3.737 | - | 0.01160 | 11 | 29.91 | 18 | - | 19.39 | 2 |
| ss_1v98_m40c | ss | 1.98 | -40 | nom | 20 | 3.626 | - | 0.01526 | 16 | 26.35 | 18 | - | 19.74 | 2 |
| ss_1v62_m40c_high | ss | 1.62 | -40 | high | 20 | 3.823 | - | 0.01709 | 4 | 35.22 | 18 | - | 20.65 | 2 |
| ff_1v98_125c_high | ff | 1.98 | 125 | high | 20 | 3.653 | - | 0.01282 | 18 | 31.77 | 18 | - | 16.46 | 2 |
| sf_1v80_27c | sf | 1.8 | 27 | nom | 20 | 3.567 | - | 0.03296 | 11 | 33.59 | 18 | - | 15.27 | 2 |
| fs_1v80_27c | fs | 1.8 | 27 | nom | 20 | 3.598 | - | 0.02930 | 17 | 30.17 | 18 | - | 18.45 | 2 |

The limits are an offset sigma of at most 5 mV, and in every sample a hysteresis of at most 0.0577 mV, a kick of at most 57.7 uV and a delay_small of at most 498 ns.

| point | sigma <= 5 mV | hysteresis <= 0.0577 mV | samples over | kick <= 57.7 uV | samples over | delay_small <= 498 ns | samples over |
|---|---|---|---|---|---|---|---|
| tt | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_cold | yes | yes | 0 | yes | 0 | yes | 0 |
| ff_hot | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v62_m40c | yes | yes | 0 | yes | 0 | yes | 0 |
| ff_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |
| sf_1v62_125c | yes | yes | 0 | yes | 0 | yes | 0 |
| fs_1v62_m40c | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v98_m40c | yes | yes | 0 | yes | 0 | yes | 0 |
| ss_1v62_m40c_high | yes | yes | 0 | yes | 0 | yes | 0 |
| ff_1v98_125c_high | yes | yes | 0 | yes | 0 | yes | 0 |
| sf_1v80_27c | yes | yes | 0 | yes | 0 | yes | 0 |
| fs_1v80_27c | yes | yes | 0 | yes | 0 | yes | 0 |

## Findings

- The kick is largest at sf, 1.62 V and 125 C, 53.29 uV at seed 18 in the third run, 4.4 uV inside the 57.7 uV row. The larger integrator output took it down from 57.90 uV in the second run. It is 1.49 times borlet's greatest prediction at the sign-off corners (35.87 uV at ss_cold), where the second run gave 1.47 and the first 1.39, so the margin of 1.6 is not to be cut.
- The largest offset sigma is 3.823 mV at ss_cold, 1.007 times its prediction. Over the other points it lies between 3.567 and 3.737 mV.
- The largest hysteresis is 0.03296 mV at sf, 1.8 V and 27 C, seed 11, 0.0247 mV inside the 0.0577 mV row.
- The slowest decision at 0.1 mV of overdrive takes 20.65 ns at ss_cold, seed 2, far inside the 498 ns available.
