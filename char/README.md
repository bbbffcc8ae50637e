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

Each device is diode-connected with source and body at ground and fed by a G source whose gain is W/L, so one `alter` of the control voltage sets the drain current of every device to a density times W/L. The pfet is fed with negative current. Two operating points are taken in one run, and the mismatch draw is the same at both because the deck is parsed once. From the two gate voltages the runner extracts the threshold and the current factor of each device on the square law (sqrt(I) linear in VGS) and writes, for every pair, dvt_v = Vth(a) - Vth(b) and dbeta = beta(a) / beta(b) - 1. Magnitudes are used for the pfet.

| device | low density | high density |
| --- | --- | --- |
| nfet_01v8 | 10 uA per square | 40 uA per square |
| pfet_01v8 | 4 uA per square | 16 uA per square |

The runner refuses a device whose square-law overdrive at the low density is below 0.2 V or whose |VGS| at the high density is above 1.8 V. It also refuses a run whose log reports another seed, whose control voltage shows a missed `alter`, or that lacks a value for any device of the grid.

## Mismatch table

| line | content |
| --- | --- |
| `# borlet mismatch table` | title |
| `# generator` | the script that wrote the table (char/mismatch.sh) |
| `# device`, `# corner`, `# temp` | device (nfet_01v8), process corner, temperature in C |
| `# seed` | ngspice seed of the run |
| `# finger_w_um` | finger width in um |
| `# id_per_square_low_a`, `# id_per_square_high_a` | the two current densities in A per square |

| column | unit | meaning |
| --- | --- | --- |
| l_um | um | drawn length |
| fingers | | fingers of each device of the pair |
| dvt_v | V | Vth(a) - Vth(b) |
| dbeta | | beta(a) / beta(b) - 1 |

borlet refuses a table that lacks a header line, has a garbled or non-finite value, a row of other than four fields, a non-positive length or finger count, or fewer than 10 pairs at any length and finger count.

## Fit

At each length and finger count we take the mean square of dvt_v and of dbeta and scale it by W L, with W the fingers times the finger width. The threshold law sigma^2(dVT) W L = a0 + a1 / L + a2 / L^2 (mV^2 um^2) and the current-factor law sigma^2(dbeta) W L = A_beta^2 (%^2 um^2) are fitted by weighted least squares with the pair count as weight. A_VT(L) is the square root of the threshold law. The fit is refused with fewer than three lengths or when A_VT^2 is not positive everywhere between the shortest and the longest length, and a length outside that range is refused when a sigma is asked for.

## Notes

- One run holds about 7.5 GB, because the kit's subcircuits carry their binned models and ngspice expands them for every finger. The runner lowers the job count to what MemAvailable can hold. A run takes 40 s to 70 s, depending on the load of the machine.
- All three corners use seed 1, so they see the same draws and differ only through the corner and temperature.
- The kit varies only the threshold (delvto), not the mobility. The current-factor mismatch in the tables comes from the threshold shift acting through the mobility model, and dbeta is correlated with dvt_v.
- The extracted threshold of a diode moves by less than the kit's delvto, since VDS follows VGS (DIBL) and the mobility depends on the threshold. A tt run of the same deck with every finger's delvto saved gave a slope of dvt_v on the drawn difference of 0.91 to 0.96 for the nfet, and for the pfet 0.71 at 0.15 um, 0.77 at 0.18 um and 0.89 to 0.97 from 0.25 um up.
