* COMPARATOR MODEL
* While CLK is under 0.3 VDD, LATCH follows GAIN times BEYOND, the input past the trip
* point of the previous decision. From CLK at half supply it grows as e^(t / TAU), the
* growth being ramped in over the upper half of the edge, and STATE sets when LATCH passes
* threshold_up and clears when it passes -threshold_down. STATE, and CMP with it, holds
* while CLK is low. From CLK to CMP at half supply the delay is therefore
* 0.25 ns + TAU ln(threshold / (GAIN overdrive)) + 20 ps ln 2,
* with the quarter of the 1 ns edge lost to the ramp and 20 ps the rise of STATE.
* A charge kick_rise enters INP over the upper half of the rising CLK edge, and kick_fall
* leaves it over the upper half of the falling edge. Through Rint (100 kOhm) and Cint
* (40 fF) each peaks at the end of its 0.5 ns at (Q / 0.5 ns) Rint (1 - e^(-0.5 ns / 4 ns)),
* which is 23.50 uV an aC. fold inverts the decision while |INP - INN| is under it, and
* notch_width inverts it within that distance of BEYOND = notch.
* LATCH and STATE are 1 F nodes, so that the time step control sees their charge.
.lib model
.subckt comparator_model vdd vss ibias inp inn clk cmp params: trip_up=0 trip_down=0 gain=10 tau=2n
+ threshold_up=0.2 threshold_down=0.2 kick_rise=0 kick_fall=0 fold=0 notch=0 notch_width=0
Btrack track vss v = min(max((0.4 * vdd - v(clk)) / (0.1 * vdd), 0), 1)
Bregenerate regenerate vss v = min(max((v(clk) - 0.5 * vdd) / (0.5 * vdd), 0), 1)
Bbeyond beyond vss v = v(inp) - v(inn) - trip_up - (trip_down - trip_up) * v(state)
Bsign sign vss v = (1 - 2 * u(fold - abs(v(inp) - v(inn)))) * (1 - 2 * u(notch_width - abs(v(beyond) - notch)))
Blatch vss latch i = v(track) * (gain * v(beyond) * v(sign) - v(latch)) / 10p +
+ v(regenerate) * 10 * tanh(v(latch) / 10) / tau
Clatch latch vss 1
Rlatch latch vss 1T
Bstate vss state i = v(regenerate) * (min(max((v(latch) - threshold_up) / (1m * threshold_up), 0), 1) * (1 - v(state)) -
+ min(max((-v(latch) - threshold_down) / (1m * threshold_down), 0), 1) * v(state)) / 20p
Cstate state vss 1
Rstate state vss 1T
Bcmp cmp vss v = vdd * v(state)
Bedge edge vss v = max(v(clk) - 0.5 * vdd, 0)
Cedge edge sense 1p
Vsense sense vss 0
Bkick vss inp i = (kick_rise * max(i(Vsense), 0) - kick_fall * max(-i(Vsense), 0)) / (1p * 0.5 * vdd)
.ends
.endl

* KNOWN FIGURES
* The trip points lie halfway between neighbours of the bisection's grid, which runs from
* -40 mV in steps of 80 mV / 2^17, so no trial lands on one and the bisection ends with
* the trip point at the middle of its last interval.
* offset_mv = (3.600159 + 2.799988) / 2 = 3.200073 and hysteresis_mv = 0.800171, trip_up
* above trip_down. The rising decision, at 0.2 V, is the slower: delay_ns = 0.25 +
* 2 ln(0.2 V / 10 mV) + 0.014 = 6.256 and delay_small_ns = 0.25 + 2 ln(0.2 V / 1 mV) +
* 0.014 = 10.861. The rising edge kicks harder, 2 aC, so kickback_uv = 47.00.
.lib offset_up
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=3.600158691406m trip_down=2.799987792969m
+ threshold_up=0.2 threshold_down=0.1 kick_rise=2a kick_fall=1a
.ends
.endl

* offset_mv = (-2.099915 - 1.499939) / 2 = -1.799927 and hysteresis_mv = 0.599976, trip_up
* below trip_down. The falling decision is the slower, with the delays of offset_up, and the
* falling edge kicks harder, so kickback_uv = 47.00 again.
.lib offset_down
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=-2.099914550781m trip_down=-1.499938964844m
+ threshold_up=0.1 threshold_down=0.2 kick_rise=1a kick_fall=2a
.ends
.endl

* TRIP POINTS OUTSIDE THE BRACKET
* At -60 mV the trip point is under the -50 mV of the first evaluation, so every input
* that the bench applies decides 1.
.lib always_one
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=-60m trip_down=-60m
.ends
.endl

* At -45 mV the first evaluation at -50 mV decides 0, and both ends of the bracket decide 1.
.lib under_bracket
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=-45m trip_down=-45m
.ends
.endl

* At 45 mV both ends of the bracket decide 0.
.lib over_bracket
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=45m trip_down=45m
.ends
.endl

* trip_up is found at 3.6 mV, and after a decision of 1 the trip point is 45 mV, so both
* ends of the bracket decide 0 in the search for trip_down.
.lib trip_down_over_bracket
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=3.600158691406m trip_down=45m
.ends
.endl

* WRONG DECISIONS
* The decision is inverted while |INP - INN| is under 45 mV, so the first evaluation at
* -50 mV decides 0 and the ends of the bracket decide 1 and 0.
.lib folded
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=3.600158691406m trip_down=3.600158691406m fold=45m
.ends
.endl

* The decision is inverted within 20 uV of 1 mV beyond the trip point. No trial of the
* bisection lands there, so trip_up is found at 3.600159 mV, and the trial with 1 mV of
* overdrive, at 4.600159 mV, decides 0.
.lib notched
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=3.600158691406m trip_down=3.600158691406m
+ notch=1m notch_width=20u
.ends
.endl

* UNCLOCKED
* CMP follows the input with no clock, from 0 to VDD over WIDTH centred on TRIP.
.lib continuous
.subckt comparator_continuous vdd vss ibias inp inn clk cmp params: trip=0 width=1m
Bcmp cmp vss v = vdd * min(max(0.5 + (v(inp) - v(inn) - trip) / width, 0), 1)
.ends
.endl

* Over 2 mV the trial at 3.75 mV, 0.15 mV past the trip point, leaves CMP at 0.575 VDD,
* 1.035 V, neither high nor low.
.lib unresolved
.lib comparator.lib continuous
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_continuous trip=3.600158691406m width=2m
.ends
.endl

* Over 1 nV every trial decides right, but CMP moves when the trial is applied at the
* falling CLK edge, so it does not cross half supply after the next rising edge, where the
* delay is timed from.
.lib unclocked
.lib comparator.lib continuous
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_continuous trip=3.600158691406m width=1n
.ends
.endl

* DIVERGING
* At 100 ns the slope of DIVERGE steps to 1e14 V/s and grows with its square, which the
* time step cannot follow, so the first transient stops at 100 ns.
.lib diverging
.lib comparator.lib model
.subckt comparator vdd vss ibias inp inn clk cmp
Xmodel vdd vss ibias inp inn clk cmp comparator_model trip_up=3.600158691406m trip_down=3.600158691406m
Bdiverge vss diverge i = u(time - 100n) * (v(diverge) ** 2 + 1e14)
Cdiverge diverge vss 1
Rdiverge diverge vss 1T
.ends
.endl
