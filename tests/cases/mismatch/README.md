# Mismatch tables

The six tables are the output of one run of the mismatch characterisation with one job, copied unchanged from its output folder:

```
PDK_ROOT=/opt/pdk char/mismatch.sh OUT 1
```

Each names its generator in its header. The tests fit them and compare A_VT of both devices at every corner with the kit's formulas.

`ngspice` is a stand-in for the runner tests. It reads the saved vectors of the deck and the bias of setup.spice and writes both raw files with a fixed threshold and current-factor step on every pair. The gm/ID of each type and point and the current-factor step are set through `STUB_N_MODERATE`, `STUB_N_STRONG`, `STUB_P_MODERATE`, `STUB_P_STRONG` and `STUB_BETA`. `STUB_MODE` makes it fail, report an error, drop or garble a value, write a negative drain current, skip the second file, report another seed, miss the `alter`, or let gm/ID rise or fall along the grid.
