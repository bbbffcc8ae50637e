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
