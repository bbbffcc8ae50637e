comparator_offset: input offset, hysteresis, decision delay and kickback of the comparator, from trip points found by bisection

.include $ROOT/build/bench/bias.spice
* Gear integration and reltol 1e-5 are needed by the latch. Trapezoidal integration
* made the decision non-monotonic in the input, and reltol 1e-4 moved a trip point by
* 1.2 mV. At 1e-5 the trip points lie within 20 uV of those at 1e-6.
.option gmin=1e-15 method=gear reltol=1e-5

.param lead=10n
.csparam lead={lead}
.csparam period={tclk}
.csparam supply={vdd}

* SUPPLIES AND CLOCK
Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinn inn 0 {vcm}
Vclk clk 0 pulse(0 {vdd} {lead} 1n 1n {tclk/2-1n} {tclk})

* TRIAL INPUT
* VIN is VCM plus Vaway through the first evaluation and VCM plus Vtrial from the
* falling edge that ends it. Both are DC sources, so a new trial is one alter.
Vvcm vcm 0 {vcm}
Vaway away 0 0
Vtrial trial 0 0
Vapply apply 0 pwl(0 0 {lead+tclk/2} 0 {lead+tclk/2+1n} 1)
Bvin vin 0 v = v(vcm) + v(away) + (v(trial) - v(away)) * v(apply)

* INTEGRATOR OUTPUT
* Cint is what the integrator output shows to a fast kick, so the kick at INP decays
* within the reset half. The half period is about 12 time constants, which leaves
* less than 1 uV of the step from Vaway to Vtrial at the next evaluation.
Rint vin inp 100k
Cint inp 0 {cint}

Xdut vdd 0 ibias inp inn clk cmp comparator

.control
* LIMITS AND TIMES
let bracket = 40m
let bracket_mv = 1000 * bracket
let resolution = 1u
let distance = 50m
let overdrive = vector(2)
let overdrive[0] = 1m
let overdrive[1] = 0.1m
let searches = ceil(ln(2 * bracket / resolution) / ln(2))
let steps = searches + 4
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let first_end = lead + period / 2 - 1n
let first_start = first_end - 20n
let second_edge = lead + period
let edge_start = second_edge - 5n
let second_end = lead + 1.5 * period - 1n
let second_start = second_end - 20n
let search_stop = lead + 1.5 * period
let timing_stop = lead + 2 * period

* STATE
* Vectors made before the first analysis belong to the constant plot, so they outlive
* each transient, and a measure of the same name writes into them.
let failed = 0
let trip = vector(2)
let delay = vector(4)
let kick = 0
let lo = 0
let hi = 0
let low_end = 0
let value = 0
let expected = 0
let stop = 0
let first = 0
let decision = 0
let timing = 0
let step = 0
let ran_to = 0
let first_max = 0
let first_min = 0
let second_max = 0
let second_min = 0
let decision_delay = 0
let error_max = 0
let error_min = 0

* SEARCH
* Each trial is one transient of one and a half clock periods. The first evaluation,
* with VIN 50 mV from VCM and outside the bracket, sets the previous decision (low
* for trip_up, high for trip_down). The trial value is applied at the falling edge
* after it, and the decision is read at the end of the next evaluation.
foreach previous 0 1
  if failed = 0
    if $previous = 0
      set search = trip_up
    else
      set search = trip_down
    end
    let away = (2 * $previous - 1) * distance
    alter vaway dc = away
    let lo = -bracket
    let hi = bracket
    let step = 0

    * TRIALS
    * Steps 0 and 1 try the ends of the bracket, the next ones halve it, and the
    * last two apply 1 mV and then 0.1 mV of overdrive beyond the trip point.
    while step < steps
      let timing = step - searches - 2
      let stop = search_stop
      if step < 2
        let value = (2 * step - 1) * bracket
      else
        if timing < 0
          let value = (lo + hi) / 2
        else
          let value = trip[$previous] + (1 - 2 * $previous) * overdrive[timing]
          let expected = 1 - $previous
          let stop = timing_stop
        end
      end
      alter vtrial dc = value

      * SENTINELS
      * Each result starts from a value that its measure cannot give, so a failed
      * measure is seen: a window then reads neither high nor low, a delay is not
      * positive and the largest error is below the least.
      let ran_to = 0
      let first_max = supply
      let first_min = 0
      let second_max = supply
      let second_min = 0
      let decision_delay = 0
      let error_max = -1
      let error_min = 1

      tran 5n $&stop

      * DECISIONS
      * A decision is the level of CMP over the last 20 ns of an evaluation, and the
      * first one must be the previous decision that Vaway was set for. A window
      * without a time point would read as 0 V, so it is refused.
      let ran_to = time[length(time) - 1]
      if ran_to < stop - 1p
        echo "Error: comparator_offset: $search: the transient stopped at $&ran_to s, short of $&stop s"
        let failed = 1
        break
      end
      let inside = (time ge first_start) * (time le first_end)
      let inside_second = (time ge second_start) * (time le second_end)
      if vecmax(inside) * vecmax(inside_second) < 1
        echo "Error: comparator_offset: $search: a decision window holds no time point"
        let failed = 1
        break
      end
      meas tran first_max max v(cmp) from=$&first_start to=$&first_end > /dev/null
      meas tran first_min min v(cmp) from=$&first_start to=$&first_end > /dev/null
      meas tran second_max max v(cmp) from=$&second_start to=$&second_end > /dev/null
      meas tran second_min min v(cmp) from=$&second_start to=$&second_end > /dev/null
      let first = -1
      if first_max < low
        let first = 0
      end
      if first_min > high
        let first = 1
      end
      let decision = -1
      if second_max < low
        let decision = 0
      end
      if second_min > high
        let decision = 1
      end
      let trial_mv = 1000 * value
      if first <> $previous
        echo "Error: comparator_offset: $search: at $&trial_mv mV the first evaluation did not leave CMP at $previous (CMP between $&first_min and $&first_max V)"
        let failed = 1
        break
      end
      if decision < 0
        echo "Error: comparator_offset: $search: at $&trial_mv mV CMP is neither high nor low at the end of the evaluation (between $&second_min and $&second_max V)"
        let failed = 1
        break
      end

      * BRACKET
      if step = 0
        let low_end = decision
      end
      if step = 1
        if low_end = decision
          echo "Error: comparator_offset: $search: both ends of the +-$&bracket_mv mV bracket decide $&decision, so the trip point is not inside it"
          let failed = 1
          break
        end
        if decision = 0
          echo "Error: comparator_offset: $search: the low end of the +-$&bracket_mv mV bracket decides 1 and the high end 0, so CMP falls as the input rises"
          let failed = 1
          break
        end
      end

      * BISECTION
      if step >= 2
        if timing < 0
          if decision = 1
            let hi = value
          else
            let lo = value
          end
          if timing = -1
            let trip[$previous] = (lo + hi) / 2
          end
        end
      end

      * DELAY AND KICK
      * The delay runs from the rising CLK edge of the second evaluation to CMP at
      * half supply. The kick window spans that edge and the reset edge after it.
      if timing >= 0
        if decision <> expected
          echo "Error: comparator_offset: $search: at $&trial_mv mV, beyond the trip point, CMP did not change"
          let failed = 1
          break
        end
        meas tran decision_delay trig v(clk) val=$&half td=$&edge_start cross=1 targ v(cmp) val=$&half td=$&edge_start cross=1 > /dev/null
        let error = v(inp) - v(vin)
        meas tran error_max max error from=$&edge_start to=$&stop > /dev/null
        meas tran error_min min error from=$&edge_start to=$&stop > /dev/null
        if decision_delay <= 0
          echo "Error: comparator_offset: $search: at $&trial_mv mV the decision delay was not measured"
          let failed = 1
          break
        end
        if error_max < error_min
          echo "Error: comparator_offset: $search: at $&trial_mv mV the kick at INP was not measured"
          let failed = 1
          break
        end
        let delay[2 * $previous + timing] = decision_delay
        if error_max > kick
          let kick = error_max
        end
        if -error_min > kick
          let kick = -error_min
        end
      end

      destroy all
      let step = step + 1
    end
  end
end

* FIGURES
if failed = 0
  let trip_up_mv = 1000 * trip[0]
  let trip_down_mv = 1000 * trip[1]
  let offset_mv = (trip_up_mv + trip_down_mv) / 2
  let hysteresis_mv = abs(trip_up_mv - trip_down_mv)
  let delay_ns = 1e9 * delay[0]
  if delay[2] > delay[0]
    let delay_ns = 1e9 * delay[2]
  end
  let delay_small_ns = 1e9 * delay[1]
  if delay[3] > delay[1]
    let delay_small_ns = 1e9 * delay[3]
  end
  let kickback_uv = 1e6 * kick
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "delay_ns = $&delay_ns"
  echo "delay_small_ns = $&delay_small_ns"
  echo "kickback_uv = $&kickback_uv"
  echo "trip_up_mv = $&trip_up_mv"
  echo "trip_down_mv = $&trip_down_mv"
end
.endc

.end
