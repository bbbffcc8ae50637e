s3_charge_mismatch: net charge that S3 leaves on the summing node per cycle

* SETUP
* s3_charge_mismatch.sh writes setup.spice into the run folder. It loads the
* kit at the run's corner, sets the temperature, includes the switches netlist
* and sets vdd, s3_low, s3_high, max_step and stop.
.include setup.spice

.param vref=0.1 vcm=0.8 period=1u edge=0.2n delay=0.1u
.param window=1.35u
.csparam max_step={max_step}
.csparam stop={stop}
.csparam window={window}
.csparam period={period}
.csparam supply={vdd}
.csparam switching={s3_high-s3_low}
.option gmin=1e-15 reltol=1e-4 abstol=1e-15 chgtol=1e-20

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vvcm vcm 0 {vcm}

* SUMMING NODE
* Vsum stands for the integrator's virtual ground, so the charge that S3
* leaves on the summing node is the integral of i(vsum).
Vsum sum 0 {vcm}

* CHARGE METER
* Fmeter copies i(vsum) into 1 fF, so v(meter) in volts is the charge in fC,
* integrated by the solver with the same rule as the device charges. A
* trapezoidal integral of the saved current drifts from the device charges,
* because ngspice takes a backward Euler step after every source corner.
* The meter has no DC path, and .ic holds it at 0 V for the operating point.
Fmeter 0 meter Vsum 1
Cmeter meter 0 1f
.ic v(meter)=0

* DEVICE UNDER TEST
* S1 and S2 rest at position 2, which holds P and R at VSS.
Xswitches vdd 0 vcm vref p r q sum 0 0 s3sel switches
Cq q 0 200f                                      $ C1 + C2, linear law
Vs3sel s3sel 0 pulse({s3_low} {s3_high} {delay} {edge} {edge} {period/2-edge} {period})

.control
* SEEDING
* ngspice 45 reseeds its generator from the process id after .spiceinit is
* read, so the kit's agauss draws ignore rndseed there. setseed takes rndseed
* again and mc_source parses the deck anew with that seed.
setseed
mc_source

tran $&max_step $&stop 0 $&max_step

* CHARGE PER CYCLE
* The window starts in the middle of position 1 of the second cycle. S3 moves
* Q to SUM a quarter period later and back to VCM three quarters later.
let middle = window + period/2
let finish = window + period
meas tran meter_start find v(meter) at=$&window
meas tran meter_middle find v(meter) at=$&middle
meas tran meter_finish find v(meter) at=$&finish
let q_total = 1000 * (meter_finish - meter_start)
let q_connect = 1000 * (meter_middle - meter_start)
let q_release = 1000 * (meter_finish - meter_middle)

* LEAKAGE
* Each position is sampled over 100 ns that end 50 ns before the next edge.
let vcm_from = window + 0.1u
let vcm_to = window + 0.2u
let sum_from = middle + 0.1u
let sum_to = middle + 0.2u
meas tran i_vcm avg i(vsum) from=$&vcm_from to=$&vcm_to
meas tran i_sum avg i(vsum) from=$&sum_from to=$&sum_to

* GATE SKEW
* Delay from S3SEL to S3SELB at half supply, at the connect and release edges
* of the window. The hold runs have no edges to measure.
let half = supply/2
set half_supply = "$&half"
if switching > 0
  meas tran skew_connect trig v(s3sel) val=$half_supply fall=2 targ v(xswitches.s3selb) val=$half_supply rise=2
  meas tran skew_release trig v(s3sel) val=$half_supply rise=3 targ v(xswitches.s3selb) val=$half_supply fall=3
  let skew_connect_ps = 1e12 * skew_connect
  let skew_release_ps = 1e12 * skew_release
  echo "result skew_connect_ps $&skew_connect_ps"
  echo "result skew_release_ps $&skew_release_ps"
end

* THRESHOLD SHIFTS
let dvt_vcm_n = 1000 * @m.xswitches.xs3_vcm_n_1.msky130_fd_pr__nfet_01v8[delvto]
let dvt_sum_n = 1000 * @m.xswitches.xs3_sum_n_1.msky130_fd_pr__nfet_01v8[delvto]
let dvt_vcm_p = 1000 * @m.xswitches.xs3_vcm_p_1.msky130_fd_pr__pfet_01v8[delvto]
let dvt_sum_p = 1000 * @m.xswitches.xs3_sum_p_1.msky130_fd_pr__pfet_01v8[delvto]
let points = length(time)

* RESULTS
echo "result rndseed $rndseed"
echo "result points $&points"
echo "result q_total_aC $&q_total"
echo "result q_connect_aC $&q_connect"
echo "result q_release_aC $&q_release"
echo "result i_vcm_A $&i_vcm"
echo "result i_sum_A $&i_sum"
echo "result dvt_vcm_n_mV $&dvt_vcm_n"
echo "result dvt_sum_n_mV $&dvt_sum_n"
echo "result dvt_vcm_p_mV $&dvt_vcm_p"
echo "result dvt_sum_p_mV $&dvt_sum_p"
.endc

.end
