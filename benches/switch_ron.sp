switch_ron: on-resistance of every throw of S1, S2 and S3 at its operating voltage

.include $ROOT/build/bench/bias.spice
.option gmin=1e-15

* SUPPLIES
Vvdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vvcm vcm 0 {vcm}
Vsum sum 0 {vcm}

* TEST STEP
* Each switched terminal sits at its throw's voltage plus the step. The step is swept from
* 0 to 1 mV and the two currents are subtracted, to remove the leakage of the open throw and
* of the junctions.
Vstep step 0 0

* POSITION 1
Xa vdd 0 vcm vref p_a r_a q_a sum vdd vdd vdd switches
Vp_a p_a step {vref}
Vr_a r_a step {vref}
Vq_a q_a step {vcm}

* POSITION 2
Xb vdd 0 vcm vref p_b r_b q_b sum 0 0 0 switches
Vp_b p_b step 0
Vr_b r_b step 0
Vq_b q_b step {vcm}

.control
dc vstep 0 1m 1m
let step = v(step)[1] - v(step)[0]
let s1_vref = step / (i(vp_a)[0] - i(vp_a)[1])
let s2_vref = step / (i(vr_a)[0] - i(vr_a)[1])
let s3_vcm = step / (i(vq_a)[0] - i(vq_a)[1])
let s1_vss = step / (i(vp_b)[0] - i(vp_b)[1])
let s2_vss = step / (i(vr_b)[0] - i(vr_b)[1])
let s3_sum = step / (i(vq_b)[0] - i(vq_b)[1])
echo "s1_vref_ron_ohm = $&s1_vref"
echo "s1_vss_ron_ohm = $&s1_vss"
echo "s2_vref_ron_ohm = $&s2_vref"
echo "s2_vss_ron_ohm = $&s2_vss"
echo "s3_vcm_ron_ohm = $&s3_vcm"
echo "s3_sum_ron_ohm = $&s3_sum"
.endc

.end
