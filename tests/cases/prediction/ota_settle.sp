ota settling of a transfer at tt: the OTA closed as the integrator, a charge step into the summing node

* Run from the repository root after make, with the kit at $PDK_ROOT:
*   OMP_NUM_THREADS=1 ROOT=$PWD ngspice -b tests/cases/prediction/ota_settle.sp
* It printed the figures that tests/prediction.rs holds as SETTLE_S and SETTLE_STEP_V. That test
* also holds the parameters below against the sizing and the design input.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/bench/bias.spice
.include $ROOT/views/netlist/ota.spice
* The step leaves OUT 1.07 mV from where it started, and the residue is 1e-4 of that,
* so the integration and node tolerances are set well below 0.1 uV. Reltol 1e-5 and a
* maximum step of 0.05 ns gave the same settling time within 0.01 ns.
.option gmin=1e-15 reltol=1e-6 vntol=1e-10 abstol=1e-15 chgtol=1e-18
.param vdd=1.8 residue=1e-4 edge=20n rise=100p stop=820n
.param cf=13.32e-12 c1=208.3333e-15 c2=65.78947e-15 wiring=200e-15 s3_ohm=2628.3
.csparam residue={residue}
.csparam edge={edge}
.csparam stop={stop}

* SUPPLIES
Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinp inp 0 dc {vcm}

* DC PATH
* 1 GOhm from OUT sets the operating point with SUM at VCM, and it is switched out
* before the step because its own leak over the settling time comes to a third of
* the residue.
Vhold hold 0 pwl(0 1 5n 1 6n 0)
Shold out sum hold 0 dcpath
.model dcpath sw vt=0.5 vh=0 ron=1e9 roff=1e20

* TRANSFER
* The sensor pair of the largest difference sits between the driven plates P and R and
* the common plate Q, which S3 joins to the summing node. P moves from VSS to VREF and
* R from VREF to VSS, so VR (C1 - C2) passes into SUM, the step that CF is sized for.
* The OTA does not slew on it. Ten times the step settled 25 ns later and a tenth of it
* 0.3 ns sooner.
Vp p 0 pwl(0 0 {edge} 0 {edge+rise} {vref})
Vr r 0 pwl(0 {vref} {edge} {vref} {edge+rise} 0)
C1 p q {c1}
C2 r q {c2}
Rs3 q sum {s3_ohm}
Cwiring sum 0 {wiring}

* INTEGRATOR
Cf out sum {cf}
Cload out 0 {cload}

Xdut vdd 0 ibias inp sum out ota

.control
let late_at = stop - 200n
tran 0.1n $&stop 0 0.2n
let ran_to = time[length(time) - 1]
if ran_to < stop - 1p
  echo "Error: ota_settle: the transient stopped at $&ran_to s, short of $&stop s"
end
let final = v(out)[length(v(out)) - 1]
meas tran before find v(out) at=$&edge > /dev/null
meas tran late find v(out) at=$&late_at > /dev/null
let settle_step_v = final - before
let tolerance = residue * abs(settle_step_v)

* SETTLED
* OUT must move less than a tenth of the tolerance over the last 200 ns, or the
* final value is not yet the settled one.
if abs(late - final) > tolerance / 10
  echo "Error: ota_settle: OUT still moves $&late to $&final V over the last 200 ns"
end
let error = abs(v(out) - final)
meas tran settled when error=$&tolerance fall=last > /dev/null
meas tran peak max v(out) from=$&edge to=$&stop > /dev/null
let settle_ns = 1e9 * (settled - edge)
echo "settle_step_v = $&settle_step_v"
echo "settle_ns = $&settle_ns"
echo "peak_v = $&peak"
.endc
.end
