# Sizing excerpt for the crossing summary tests, with round loads.
kit = "sky130A"
corners = ["tt", "ss_cold", "ff_hot"]

[switches]
finger_w_um = 1.0
available_ns = 498.0
settle_error = 1.0e-4

[[switches.throw]]
name = "s1_vref"
load_ff = 1000

[switches.throw.ron_ohm]
ss_cold = 930.975

[[switches.throw]]
name = "s1_vss"
load_ff = 1000

[[switches.throw]]
name = "s2_vref"
load_ff = 1000

[[switches.throw]]
name = "s2_vss"
load_ff = 1000

[[switches.throw]]
name = "s3_vcm"
load_ff = 1000

[switches.throw.settle_ns]
load_ff = 7

[[switches.throw]]
name = "s3_sum"
load_ff = 2000

[[switches.inverter]]
name = "s3_inv"
