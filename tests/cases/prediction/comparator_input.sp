comparator input capacitance at tt: the AC current into INP at 1 MHz over 2 pi f

* Run from the repository root after make, with the kit at $PDK_ROOT:
*   ROOT=$PWD ngspice -b tests/cases/prediction/comparator_input.sp
* It printed the figure that tests/prediction.rs holds as COMPARATOR_INPUT_F.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/bench/bias.spice
.include $ROOT/views/netlist/comparator.spice
.option gmin=1e-15
.param vdd=1.8

* Both inputs at VCM and the clock low, so the preamplifier sits at the operating
* point that borlet predicts the input capacitance at.
Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinp inp 0 dc {vcm} ac 1
Vinn inn 0 {vcm}
Vclk clk 0 0

Xdut vdd 0 ibias inp inn clk cmp comparator

.control
ac lin 1 1meg 1meg
let c = -imag(i(vinp)) / (2 * pi * 1e6)
print c
.endc
.end
