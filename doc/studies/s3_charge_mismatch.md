# S3 net charge with throw mismatch

S3 is the single-pole double-throw transmission gate in the cell `switches`. Position 1 (S3SEL high) joins Q to VCM, and position 2 joins Q to SUM, the summing node of the integrator. The two throws are identical, each one nfet and one pfet finger of W = 1 um and L = 0.15 um. The nfets sit in an isolated p-well at VCM and the pfets in an n-well at VCM. S3SEL drives the VCM nfet and the SUM pfet, and S3SELB, made by an inverter in the cell, drives the VCM pfet and the SUM nfet.

Because the throws are identical, the channel charge that one throw leaves on Q should be taken back by the other. The error budget allows a net charge q of 5 aC per cycle into the summing node (0.10 counts on the linear law). In the design review, the case "Mismatch between S3's throws" (cases from the second plan review) estimates 11 aC sigma from a 9 mV sigma threshold difference between the throws. At that figure the allowance would fail at 1 to 2 sigma. We simulated the cell to check that estimate.

## Testbench

The deck is `benches/study/s3_charge_mismatch.sp` and the runner is `benches/study/s3_charge_mismatch.sh`. The netlist is `build/netlist/switches.spice` as committed in `views/netlist/switches.spice` at the time of the study (sha256 144320d7...f214f), when S1 and S2 still carried a pfet finger on each throw. S3 is the same in the present block, and P and R sit at VSS in this testbench.

| item | value |
| --- | --- |
| model library | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, sections `ff`, `ff_mm` and `tt` |
| ff corner | 125 C, VDD = 1.98 V |
| tt corner | 27 C, VDD = 1.8 V |
| VCM, SUM | 0.8 V, both ideal sources |
| VREF | 0.1 V |
| Q load | 200 fF to ground (C1 + C2 on the linear law) |
| S1SEL, S2SEL | VSS (P and R at VSS) |
| S3SEL | 1 MHz square wave, 50 % duty, 0.2 ns edges, 0 V to VDD |
| solver | gmin = 1e-15 S, reltol = 1e-4, abstol = 1e-15 A, chgtol = 1e-20 C |
| maximum step | 5 ps, and 2.5 ps for the convergence check |
| ngspice settings | `ngbehavior=hsa`, `ng_nomodcheck`, `num_threads=1`, `rndseed` = seed |
| mismatch samples | section `ff_mm` (MC_MM_SWITCH = 1), seeds 1 to 40 |

The transient runs 2.4 us. The net charge is taken over the second whole cycle, from 1.35 us to 2.35 us, which starts in the middle of position 1.

A current-controlled current source copies the current of the SUM source into a 1 fF meter capacitor. The meter voltage is then the charge delivered onto the summing node, integrated by the solver with the same rule as the device charges. The sign is positive for positive charge left on the summing node. A trapezoidal integral of the saved current does not agree with the device charges, because ngspice takes a backward Euler step after each source corner.

Note that ngspice 45 reseeds its random generator from the process id after `.spiceinit` is read, and `set rndseed` alone gives a new draw on each run. The deck therefore calls `setseed` before `mc_source`, which parses the netlist again after the generator is seeded. Repeated runs of one seed then give identical thresholds.

The kit's FET model file (`continuous/models_fet.spice` beside the combined library) varies only the threshold (delvto) of these devices. For W = 1 um and L = 0.15 um it gives 20.4 mV sigma per nfet and 15.1 mV per pfet, or 28.9 mV and 21.4 mV for the difference between the two throws. The 40 samples show 27.9 mV and 23.1 mV rms.

Each mismatch seed is run twice. The first run uses the cell as netlisted. The second uses a copy in which an ideal source drives S3SELB as the exact complement of S3SEL, with the S3 inverter left on a spare output so that each device draws the same threshold from the seed as in the cell. This separates the residue of the cell's gate drive from the threshold mismatch.

Leakage is taken in two ways. Each switching run averages the SUM current over 100 ns in each position, and the hold runs keep S3SEL high or low for the whole run and measure the charge over the same window.

## Results

All figures below come from one run of the runner on the built netlist, with OUT standing for its run folder:

```
benches/study/s3_charge_mismatch.sh build/netlist/switches.spice OUT 3 5p 40
```

It writes each run to `OUT/results.tsv` and the summary to `OUT/summary.txt`. The convergence figures come from a second run, into a folder of its own, with a 2.5 ps step and three seeds:

```
benches/study/s3_charge_mismatch.sh build/netlist/switches.spice OUT 3 2.5p 3
```

| case | q per cycle |
| --- | --- |
| ff, nominal, cell drive | 122.34 aC |
| tt, nominal, cell drive | 63.02 aC |
| ff, nominal, ideal S3SELB | 0.003 aC |
| ff, leakage over one cycle (hold runs) | 2e-6 aC |

| ff_mm, 40 seeds | cell drive | ideal S3SELB |
| --- | --- | --- |
| mean | 122.16 aC | 0.58 aC |
| sigma | 19.93 aC | 19.05 aC |
| minimum | 76.13 aC | -42.23 aC |
| maximum | 160.96 aC | 34.56 aC |
| samples with abs(q) > 5 aC | 40 | 35 |

Halving the maximum step to 2.5 ps moves the nominal ff figure from 122.34 aC to 122.44 aC, the first three seeds by 0.11 aC or less, and the ideal-drive runs by less than 0.001 aC. The leakage stays below 2e-5 aC per cycle in all runs, because each diffusion on Q and SUM sits at VCM. The figures above are therefore switching charge.

In the cell, S3SELB follows S3SEL by 44 ps at the connect edge and 24 ps at the release edge at ff (65 ps and 34 ps at tt), and its edges are shaped by the inverter. With an ideal S3SELB the two throws cancel to 0.003 aC, and nearly all of the nominal residue comes from the inverter that drives S3SELB. The cell does not reach the 3.5 aC expected for 0.2 ns edges (design review, row 6 of the cases from the plan review). The threshold mismatch adds a spread of about 20 aC sigma with either drive.

## Conclusion

S3's throw mismatch breaks the 5 aC allowance. With an exact complementary drive the mismatch alone gives 19 aC sigma. The allowance is then only 0.26 sigma, and 35 of the 40 samples exceed it. The kit's threshold mismatch between the throws is 2.6 to 3.1 times the 9 mV assumed in the estimate, and the charge is about 1.7 times the estimated 11 aC. The cell as netlisted fails by a wider margin, without any mismatch, because the skew of its inverter leaves 122 aC per cycle at ff (24 times the allowance, about 2.4 counts where the budget allows 0.10) and 63 aC at tt. With the cell drive, all 40 mismatch samples exceed the allowance.

The levers are the width of S3, the speed and alignment of its gate edges, and VR.
