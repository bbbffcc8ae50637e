# Mismatch tables

The six tables are the output of one run of the mismatch characterisation, copied unchanged from build/mismatch:

```
PDK_ROOT=/opt/pdk char/mismatch.sh build/mismatch 3
```

Each names its generator in its header. The tests fit them and compare the pfet's A_VT with the kit's formula.

`ngspice` is a stand-in for the runner tests. It reads the saved nodes of the deck and the densities of setup.spice and writes both raw files with fixed voltages, and `STUB_MODE` makes it fail, report an error, drop or garble a value, skip the second file, report another seed or miss the `alter`.
