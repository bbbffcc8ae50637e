# gm/ID characterisation

`sweep.sh OUT JOBS` sweeps the kit's nfet_01v8 and pfet_01v8 at tt (27 C), ss (-40 C) and ff (125 C) and writes one table per device and corner as `OUT/DEVICE_CORNER.tsv`. Each of the six ngspice runs has its own folder under `OUT/run/`, where the runner writes the corner, the temperature and the fingers into `setup.spice` before it starts `gmid.spice`. The whole sweep takes 10 s to 20 s with 6 jobs, depending on the load of the machine.

Every finger is 1.0 um wide with nf = 1 and a 0.55 um source/drain strip (AD = AS = 0.55 um2, PD = PS = 3.1 um). The eleven lengths sit in parallel on the same nodes, so one DC sweep of vgs and vds per vsb covers them all.

## Table header

Each table opens with comment lines that name what was swept and on which grid. `table.awk` writes the grid lines from the same lists that it checks every row against.

| line | content |
| --- | --- |
| `# borlet gm/ID table` | title |
| `# device` | kit device name (sky130_fd_pr__nfet_01v8) |
| `# corner` | process corner |
| `# temp` | temperature in C |
| `# w_um` | finger width in um |
| `# l_um`, `# vsb`, `# vgs`, `# vds` | grid points of that axis, strictly increasing |
| `# rows` | number of rows, the product of the four axis lengths (125235) |

The rows then run through the grid in order, with vds fastest and l_um slowest. borlet takes the grid from the header and refuses a table that lacks one of these lines, has a garbled axis, or whose rows do not fill exactly that grid. A table with every row of one length removed is therefore refused, although its rows alone would form a complete smaller grid.

## Table columns

| column | unit | meaning |
| --- | --- | --- |
| l_um, vsb, vgs, vds | um, V | grid point, magnitudes for the pfet |
| id_per_w | A/um | drain current over W, positive for both devices |
| gm_id | 1/V | gm over id, `nan` at vds = 0 |
| gm_gds | | intrinsic gain |
| gds | S | output conductance of the finger |
| cgg, cgs, cgd | F | gate capacitances of the finger, overlap included |
| ft | Hz | gm / (2 pi cgg) |
| vdsat | V | BSIM4 saturation voltage |

## Notes

- The kit places nrs and nrd squares of diffusion outside the BSIM4 core (75 ohm each side for the nfet and 259 ohm for the pfet at W = 1 um). BSIM4 quotes gm and gds at the internal nodes, so `table.awk` refers them to the pins with Rs and Rd taken from one strongly-on point per finger. The pin values agree with a finite difference of the pin current within 0.3 %. The internal values are up to 29 % higher, at L = 0.15 um in triode.
- BSIM4 leaves the overlap capacitances out of cgg, cgs and cgd. The table adds cgso, cgdo and cgbo, because in saturation cgd is almost entirely overlap.
- At vds = 0 the channel current is zero, and id and gm are written as zero there. The solver leaves residues near 1e-40 A that would otherwise give gm/ID a random value.
- The runs use the kit's ngspice settings (`ngbehavior=hsa`, `ng_nomodcheck`), and the testbenches must use the same ones. `ng_nomodcheck` also skips the BSIM4 parameter clamps, which moves the ff pfet at L = 0.15 um by up to 2 % in id, 5 % in gds and 8 % in vdsat.
- W = 1 um and several of the lengths lie exactly on model bin edges. With `hsa`, ngspice takes the bin above the edge only when the size is a literal number, as in borlet's netlists, so the runner writes literal sizes.

# Mismatch characterisation

`mismatch.sh OUT JOBS` measures the threshold and current-factor mismatch of pairs of nfet_01v8 and pfet_01v8 devices and writes one table per device and corner as `OUT/mismatch_DEVICE_CORNER.tsv`. There is one ngspice run per corner (tt at 27 C, ss at -40 C, ff at 125 C), each in its own folder under `OUT/run/` with both device types, the kit's mismatch section of that corner (`tt_mm`, `ss_mm`, `ff_mm`) and seed 1. borlet fits Pelgrom coefficients to these tables (`borlet::mismatch`).

The deck `mismatch.spice` is typed out by `mismatch_deck.awk`, and the tests hold it equal to the script's output:

```
awk -v pairs=30 -f char/mismatch_deck.awk > char/mismatch.spice
```

Every finger is its own instance with w = 1, a literal l, nf = 1 and the 0.55 um source/drain strip (AD = AS = 0.55 um2, PD = PS = 3.1 um), as in borlet's netlists. A device of 1, 2 or 4 fingers is that many instances in parallel, and the kit draws an independent threshold shift for each. The deck holds 30 pairs at each of the eleven lengths of the gm/ID tables and each finger count, which is 990 pairs and 4620 fingers per device type.

## Measurement

Every finger has its source and body at ground and its drain at |VDS| = 0.9 V, half the supply. The fingers of one type and length share a gate source. Two operating points are taken in one run, the first with every gate at its moderate-inversion voltage and the second, after one `alter` of the gate sources, at its strong-inversion voltage. The deck is parsed once, so the mismatch draw is the same at both points. The pfet takes the negative voltages, and every bias below is a magnitude.

The drain does not follow the gate, as in the comparator's input and latch pairs. A diode-connected pair reads the kit's threshold shift low, because the drain-induced barrier lowering of a drain that follows the gate gives part of the shift back and the mobility model couples to the threshold. With diodes at two current densities the extracted shift was 0.91 to 0.96 of the kit's for the nfet and 0.71 to 0.97 for the pfet.

At each point the run saves the drain current (`id`) and the transconductance (`gm`) of every finger, which are instance parameters of the BSIM4 device inside the kit's subcircuit. The runner sums both over the fingers of each device. With r = ln(I(a) / I(b)) and g the pair's mean gm/ID, to first order

```
r = ln(beta(a) / beta(b)) - g (Vth(a) - Vth(b))
```

so that the moderate point (1) and the strong point (2) give

```
dvt_v = Vth(a) - Vth(b)       = (r2 - r1) / (g1 - g2)
dbeta = beta(a) / beta(b) - 1 = exp(r1 + g1 dvt_v) - 1
```

The gate voltages are set per type, length and corner. They are read off the gm/ID tables at |VDS| = 0.9 V and VSB = 0 where gm/ID falls through 15 /V (moderate point) and 4.5 /V (strong point), and each table lists those it was measured at. The ff pfet at 0.15 um and 0.18 um stays below 12 /V at this drain voltage, and its moderate point is taken at 10.5 /V instead. At the strong point vdsat is 0.41 V or less, so every finger is in saturation. The runs of the committed tables gave the following spread of gm/ID over their devices.

| corner | device | moderate point (1/V) | strong point (1/V) |
| --- | --- | --- | --- |
| tt | nfet_01v8 | 12.74 to 17.59 | 4.02 to 5.54 |
| tt | pfet_01v8 | 14.20 to 15.58 | 4.17 to 5.22 |
| ss | nfet_01v8 | 12.38 to 17.74 | 4.04 to 5.67 |
| ss | pfet_01v8 | 12.28 to 17.89 | 4.16 to 5.34 |
| ff | nfet_01v8 | 13.60 to 16.70 | 3.99 to 5.48 |
| ff | pfet_01v8 | 10.05 to 15.63 | 4.17 to 5.09 |

The runner refuses a device whose gm/ID is outside 8 to 25 /V at the moderate point or outside 2 to 7 /V at the strong point. The two ranges must not touch, so that g1 - g2 cannot vanish. It also refuses a run whose log reports another seed, whose gate or drain voltages show a missed `alter`, that reports a drain current of zero or below, or that lacks a value for any finger of the grid.

## Mismatch table

| line | content |
| --- | --- |
| `# borlet mismatch table` | title |
| `# generator` | the script that wrote the table (char/mismatch.sh) |
| `# device`, `# corner`, `# temp` | device (nfet_01v8), process corner, temperature in C |
| `# seed` | ngspice seed of the run |
| `# finger_w_um` | finger width in um |
| `# vds_v` | drain-source voltage in V |
| `# l_um` | the biased lengths in um, strictly increasing |
| `# vgs_moderate_v`, `# vgs_strong_v` | gate-source voltage in V at each of those lengths, strong above moderate |

| column | unit | meaning |
| --- | --- | --- |
| l_um | um | drawn length |
| fingers | | fingers of each device of the pair |
| dvt_v | V | Vth(a) - Vth(b), of \|Vth\| for the pfet |
| dbeta | | beta(a) / beta(b) - 1 |

borlet refuses a table that lacks a header line, has a garbled or non-finite value, a bias list of another length than `# l_um`, a row of other than four fields, a non-positive length or finger count, a pair at a length that the header does not bias, or fewer than 10 pairs at any length and finger count.

## Fit

At each length and finger count we take the mean square of dvt_v and of dbeta and scale it by W L, with W the fingers times the finger width. The threshold law sigma^2(dVT) W L = a0 + a1 / L + a2 / L^2 (mV^2 um^2) and the current-factor law sigma^2(dbeta) W L = A_beta^2 (%^2 um^2) are fitted by weighted least squares with the pair count as weight. A_VT(L) is the square root of the threshold law. The fit is refused with fewer than three lengths or when A_VT^2 is not positive everywhere between the shortest and the longest length, and a length outside that range is refused when a sigma is asked for.

## Notes

- One run holds about 7.6 GB at its peak, because the kit's subcircuits carry their binned models and ngspice expands them for every finger. The runner lowers the job count to what MemAvailable can hold. With one job the runs of the committed tables took 94 s (tt), 99 s (ss) and 109 s (ff).
- All three corners use seed 1, so they see the same draws and differ only through the corner and temperature.
- The kit varies only the threshold (delvto), not the mobility. The current-factor mismatch in the tables comes from the threshold shift acting through the mobility model, and dbeta is correlated with dvt_v.
- The kit holds each finger's shift in the `delvto` instance parameter of the inner device (`@m.xNAME.msky130_fd_pr__nfet_01v8[delvto]`). A positive delvto lowers the pfet's |Vth|. Runs of the same deck at each corner with every finger's delvto saved gave these slopes of dvt_v on the kit's pair shift (the mean delvto of a's fingers less that of b's, sign changed for the pfet). The extraction is identical to that of the committed tables.

| L (um) | 0.15 | 0.18 | 0.25 | 0.35 | 0.5 | 0.75 | 1 | 1.5 | 2 | 3 | 4 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| nfet tt | 0.984 | 0.996 | 0.993 | 0.994 | 0.981 | 0.977 | 0.983 | 0.984 | 0.986 | 0.988 | 0.990 |
| nfet ss | 0.983 | 0.993 | 0.993 | 0.992 | 0.979 | 0.975 | 0.980 | 0.974 | 0.972 | 0.982 | 0.987 |
| nfet ff | 0.986 | 0.994 | 0.991 | 0.996 | 0.984 | 0.979 | 0.986 | 0.993 | 0.997 | 0.993 | 0.993 |
| pfet tt | 0.972 | 0.978 | 1.002 | 0.989 | 0.990 | 0.993 | 0.995 | 0.998 | 0.988 | 0.992 | 0.991 |
| pfet ss | 0.958 | 0.973 | 0.992 | 0.986 | 0.988 | 0.993 | 0.996 | 0.998 | 0.989 | 0.989 | 0.987 |
| pfet ff | 0.977 | 0.974 | 0.997 | 0.988 | 0.990 | 0.991 | 0.992 | 0.995 | 0.984 | 0.994 | 0.996 |

- gm is taken at the inner device, behind the kit's source and drain resistance. Referred to the pins it lowered the tt slopes by up to 0.015 (0.957 for the pfet at 0.15 um), so the inner gm is kept. The remaining shortfall of up to 4.2 % (ss pfet at 0.15 um) is not corrected.
