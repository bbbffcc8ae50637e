ota operating point at tt: one finger of each device on the output branch, the tail node and the supply current

* Run from the repository root after make, with the kit at $PDK_ROOT:
*   ROOT=$PWD ngspice -b tests/cases/prediction/ota_op.sp
* It printed the device figures that tests/prediction.rs holds. The loop is the one of
* benches/ota_ac.sp at the middle of the swing: OUT sits at VCM and both inputs at VCM.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/bench/bias.spice
.include $ROOT/views/netlist/ota.spice
.option gmin=1e-15
.param vdd=1.8

Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinp inp 0 dc {vcm}
Ebuf copy 0 out 0 1
Rfb copy inn 1G
Cfb inn 0 1
Cload out 0 {cload}

Xdut vdd 0 ibias inp inn out ota

.control
op
print @m.xdut.xin_n_1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xin_n_1.msky130_fd_pr__nfet_01v8[gds]
print @m.xdut.xsource_right_1.msky130_fd_pr__pfet_01v8[gds]
print @m.xdut.xpcascode_right_1.msky130_fd_pr__pfet_01v8[gm] @m.xdut.xpcascode_right_1.msky130_fd_pr__pfet_01v8[gmbs] @m.xdut.xpcascode_right_1.msky130_fd_pr__pfet_01v8[gds]
print @m.xdut.xpcascode_right_1.msky130_fd_pr__pfet_01v8[cgd] @m.xdut.xpcascode_right_1.msky130_fd_pr__pfet_01v8[cgdo]
print @m.xdut.xncascode_right_1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xncascode_right_1.msky130_fd_pr__nfet_01v8[gmbs] @m.xdut.xncascode_right_1.msky130_fd_pr__nfet_01v8[gds]
print @m.xdut.xncascode_right_1.msky130_fd_pr__nfet_01v8[cgd] @m.xdut.xncascode_right_1.msky130_fd_pr__nfet_01v8[cgdo]
print @m.xdut.xmirror_right_1.msky130_fd_pr__nfet_01v8[gds]
print v(xdut.tail) v(out) i(vvdd)
.endc
.end
