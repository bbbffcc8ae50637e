ota_ac: open-loop DC gain, unity-gain frequency and phase margin of the integrator OTA, over the output swing

.include $ROOT/build/bench/bias.spice
.option gmin=1e-15

* SUPPLIES
Vvdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vinp inp 0 dc {vcm} ac 1

* DC FEEDBACK
* A unit buffer copies OUT, Eshift takes off the shift, a share of the swing, and 1 GOhm brings
* the result to INN, which 1 F holds at AC ground. At DC the OTA is a follower with
* OUT = VCM + shift and both inputs at VCM, and from 1 Hz up it is open loop. The buffer keeps
* the 1 GOhm off OUT, whose own resistance is of that order.
Ebuf copy 0 out 0 1
Vshare share 0 0
Eshift copy fb share 0 {swing}
Rfb fb inn 1G
Cfb inn 0 1

* LOAD
Cload out 0 {cload}

Xdut vdd 0 ibias inp inn out ota

.control
* At each share of the swing, the DC gain is |v(out)/v(inp)| at the lowest frequency; at the
* middle the unity-gain frequency and the phase there come from the first point below unit
* gain, interpolated from the point before it in log frequency.
set least = 1e9
foreach share -1 -0.5 0 0.5 1
  alter vshare dc = $share
  op
  ac dec 20 1 1g
  let h = v(out) / v(inp)
  let mg = mag(h)
  let ph = cph(h) * 180 / pi
  let ph0 = ph[0]
  if abs(ph0) > 6
    echo "Error: ota_ac: at share $share of the swing the phase at the lowest frequency is $&ph0 degrees, not near 0: a pole lies near it or OUT falls with INP"
  end
  let gain = db(mg[0])
  if gain < $least
    set least = $&gain
  end
  if $share = 0
    let k = 0
    let n = length(mg)
    while k < n
      if mg[k] < 1
        break
      end
      let k = k + 1
    end
    if k = 0 | k = n
      echo "Error: ota_ac: |v(out)/v(inp)| does not cross 1 between 1 Hz and 1 GHz"
    else
      let x = db(mg[k - 1]) / (db(mg[k - 1]) - db(mg[k]))
      let f = real(frequency)
      let gbw = f[k - 1] * (f[k] / f[k - 1]) ^ x
      let pm = 180 + ph[k - 1] + x * (ph[k] - ph[k - 1])
      let gain_vv = mg[0]
      echo "gain_db = $&gain"
      echo "gain_vv = $&gain_vv"
      echo "gbw_hz = $&gbw"
      echo "pm_deg = $&pm"
    end
  end
end
echo "gain_min_swing_db = $least"
.endc

.end
