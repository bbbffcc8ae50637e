# borlet

borlet designs the analog front end of a switched-capacitor dual-slope capacitance-to-digital converter on SKY130 1.8 V devices. It reads gm/ID tables swept from the kit's models, sizes each block at the worst corner for least area, predicts the figures that the testbenches measure, writes one SPICE subcircuit per cell and tiles the layout from drawn unit cells into GDS. The converter follows B. George and V. J. Kumar, "Analysis of the Switched-Capacitor Dual-Slope Capacitance-to-Digital Converter" (IEEE Trans. Instrum. Meas., 2010), with the departures that our Design review records.

The switch block (`switches`) is built and laid out. The integrator OTA (`ota`) and the comparator (`comparator`) are sized and netlisted, and their layouts come with the tiler. The OTA holds its rows on the schematic. The comparator holds its hysteresis and kickback rows there, and its offset and offset agreement rows miss at ff_hot and stand in signoff/pending. The CF array and the whole `frontend` macro are listed in signoff/pending until they are built.

## Use

```
make        # tables, sizing, netlists, unit cells and GDS, all into build/
make test   # cargo fmt --check, cargo clippy, cargo test, then signoff run signoff/frontend.toml
```

`make` runs these steps in order:

| step | command | needs |
| --- | --- | --- |
| gm/ID tables | `char/sweep.sh build/tables JOBS` | ngspice, the sky130A kit under $PDK_ROOT |
| mismatch tables | `char/mismatch.sh build/mismatch JOBS`, about 7.6 GB of memory a run | ngspice, the sky130A kit under $PDK_ROOT |
| sizing | `borlet size` on all cores (RAYON_NUM_THREADS sets fewer), which prints the time of each stage, most of it the comparator's search | the gm/ID and mismatch tables, design/frontend.toml, the corners and rows of signoff/frontend.limits.toml |
| netlists | `borlet netlist` | build/sizing.toml |
| bench parameters | `borlet bias`, the pin conditions, the OTA's load and the integrator output that the comparator kicks, as the predictions assume | build/sizing.toml |
| unit cells | `borlet cells`, then `layout/cells/draw.sh` | Magic with the kit's magicrc |
| layout | `borlet tile` | the unit cells in build/cells |

Sign-off needs Magic, netgen, KLayout and ngspice as well, since DRC, LVS, extraction and the testbenches run there.

## Sign-off

`signoff` is a tool that this project needs. It is not part of the repository, and it judges the built views against the specification in signoff/frontend.limits.toml, a copy of the locked limits that is never edited. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, each row with its reason. The locked copy is refreshed with `rsync -rl --exclude pending` from the shared lock folder.

## Layout of the repository

| path | holds |
| --- | --- |
| src/ | borlet: tables, sizing, prediction, netlister, tiler |
| char/ | the ngspice characterisation sweep |
| design/ | the design input |
| layout/cells/ | Magic Tcl unit cells |
| benches/ | ngspice testbenches, study and crossing scripts |
| signoff/ | configuration, locked limits, pending list |
| views/netlist/ | committed netlists, held equal to the built ones |
| doc/ | design review, block notes and study notes |
| runs/ | records of runs outside CI, each with its command |
| tests/ | unit tests, with inputs in tests/cases/ |
