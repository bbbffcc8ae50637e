comparator held in reset at tt: the preamplifier's tail and outputs, the latch tail node and the supply current

* Run from the repository root after make, with the kit at $PDK_ROOT:
*   OMP_NUM_THREADS=1 ROOT=$PWD ngspice -b tests/cases/prediction/comparator_reset.sp
* It printed the figures that tests/prediction.rs holds as COMPARATOR_TAIL_V,
* COMPARATOR_PREAMP_OUT_V and COMPARATOR_SUPPLY_A. Held in reset, the latch tail node LT
* falls until the off latch tail passes what the latch pair leaks, about 21 pA, so its
* level here is not the one of a clocked reset half (see comparator_clocked.sp).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/bench/bias.spice
.include $ROOT/views/netlist/comparator.spice
.option gmin=1e-15 method=gear reltol=1e-5
.param vdd=1.8 early=500n stop=1u
.csparam early={early}
.csparam stop={stop}
.csparam rail={vdd}

* Both inputs at VCM and the clock low, the state in which borlet predicts the
* preamplifier and the supply current.
Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Vclk clk 0 0

* A plain operating point leaves the NAND latch at its metastable point, where it
* draws about 35 uA. The transient starts it with CMP low and reads every figure once
* the latch has settled.
.ic v(cmp)=0 v(xdut.qb)={vdd}

Xdut vdd 0 ibias inp inn clk cmp comparator

.control
tran 1n $&stop
let ran_to = time[length(time) - 1]
if ran_to < stop - 1p
  echo "Error: comparator_reset: the transient stopped at $&ran_to s, short of $&stop s"
end
meas tran tail_v find v(xdut.tail) at=$&stop > /dev/null
meas tran preamp_pn_v find v(xdut.pn) at=$&stop > /dev/null
meas tran preamp_pp_v find v(xdut.pp) at=$&stop > /dev/null
meas tran latch_tail_v find v(xdut.lt) at=$&stop > /dev/null
meas tran cmp_v find v(cmp) at=$&stop > /dev/null
meas tran supply_early find i(vvdd) at=$&early > /dev/null
meas tran supply find i(vvdd) at=$&stop > /dev/null
let supply_a = -supply

* HELD
* The supply must not move between the two reads, and CMP must sit at a rail.
if abs(supply - supply_early) > 1e-3 * abs(supply)
  echo "Error: comparator_reset: the supply moves from $&supply_early A to $&supply A"
end
if cmp_v > 0.1 * rail
  echo "Error: comparator_reset: CMP sits at $&cmp_v V, not low"
end
echo "tail_v = $&tail_v"
echo "preamp_pn_v = $&preamp_pn_v"
echo "preamp_pp_v = $&preamp_pp_v"
echo "latch_tail_v = $&latch_tail_v"
echo "supply_a = $&supply_a"
.endc
.end
