comparator output buffer: the load that one inverter puts on OP, and its delay into the NAND latch

* The test writes stage.spice from the comparator's sizing: both inverters and the NAND latch, with
* ports VDD VSS OP ON CMP, and models.spice, which loads the kit's tt section. ON stays low, so ONB
* holds the latch as in the reset half.
.include models.spice
.include stage.spice
.temp 27
.param vdd=1.8 edge=1p start=1n
.option gmin=1e-15 method=gear reltol=1e-6

Vvdd vdd 0 {vdd}
Vop op 0 pwl(0 0 {start} 0 {start+edge} {vdd})
Von on 0 0
Xstage vdd 0 op on cmp stage
.ic v(xstage.qb)={vdd} v(cmp)=0

.control
tran 1p 4n
meas tran charge integ i(vop) from=0.5n to=3.5n
meas tran delay trig v(op) val=0.9 rise=1 targ v(xstage.opb) val=0.9 fall=1
let buffer_load_ff = -1e15 * charge / 1.8
let buffer_delay_ps = 1e12 * delay
echo "buffer_load_ff = $&buffer_load_ff"
echo "buffer_delay_ps = $&buffer_delay_ps"
.endc
.end
