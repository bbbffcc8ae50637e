comparator clocked at tt: the latch tail node at the end of the reset half

* Run from the repository root after make, with the kit at $PDK_ROOT:
*   OMP_NUM_THREADS=1 ROOT=$PWD ngspice -b tests/cases/prediction/comparator_clocked.sp
* It printed the figures that tests/prediction.rs holds as COMPARATOR_LATCH_TAIL_V and
* COMPARATOR_LATCH_LEAK_A.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/bench/bias.spice
.include $ROOT/views/netlist/comparator.spice
.option gmin=1e-15 method=gear reltol=1e-5
.param vdd=1.8 lead=10n
.csparam first={lead+tclk}
.csparam second={lead+2*tclk}

* The clock of the comparator_offset bench. INP sits 1 mV above VCM so that each
* evaluation decides the same way and none stays metastable.
Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinp inp 0 {vcm+1m}
Vinn inn 0 {vcm}
Vclk clk 0 pulse(0 {vdd} {lead} 1n 1n {tclk/2-1n} {tclk})
.ic v(cmp)=0 v(xdut.qb)={vdd}
.save all @m.xdut.xlatch_in_p_1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xlatch_in_n_1.msky130_fd_pr__pfet_01v8[id]

Xdut vdd 0 ibias inp inn clk cmp comparator

.control
* LT is read where each reset half ends, at the start of the next rising clock edge,
* after the first and the second evaluation.
tran 1n $&second
let ran_to = time[length(time) - 1]
if ran_to < second - 1p
  echo "Error: comparator_clocked: the transient stopped at $&ran_to s, short of $&second s"
end
meas tran first_v find v(xdut.lt) at=$&first > /dev/null
meas tran latch_tail_v find v(xdut.lt) at=$&second > /dev/null
meas tran leak_p find @m.xdut.xlatch_in_p_1.msky130_fd_pr__pfet_01v8[id] at=$&second > /dev/null
meas tran leak_n find @m.xdut.xlatch_in_n_1.msky130_fd_pr__pfet_01v8[id] at=$&second > /dev/null

* PERIODIC
* Both reset halves must end at the same level, or the first one still carries the
* start of the transient.
if abs(latch_tail_v - first_v) > 1m
  echo "Error: comparator_clocked: LT ends the reset halves at $&first_v V and $&latch_tail_v V"
end
let latch_leak_a = abs(leak_p) + abs(leak_n)
echo "latch_tail_v = $&latch_tail_v"
echo "latch_leak_a = $&latch_leak_a"
.endc
.end
