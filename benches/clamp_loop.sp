clamp loop gain, 2 kOhm || 1 nF load, forced clamp current

Xdut vout vsns 0 clamp

* LOAD
* Cblock keeps the resistor out of the operating point, so the source current
* is exactly the clamp current.
Rload vout block 2k
Cblock block 0 1
Cload vout 0 1n

* RECTIFIER
Isource 0 vout dc 0

* LOOP BREAK
Lbreak vout vsns 1e6
Cinject inject vsns 1
Vinject inject 0 dc 0 ac 1

.control
set pm_lowest = 1000
set valid = 1

* From the clamp onset up to the 5 mA it sinks at 5.0 V input. The top
* current must come last, because its crossover is the one reported.
foreach iclamp 20u 50u 100u 200u 500u 1m 2m 5m
  alter isource dc = $iclamp
  op
  let vout_dc = v(vout)
  let shunt_share = 1 - i(lbreak)/$iclamp
  echo "clamp $iclamp A: vout $&vout_dc V, share of current in the shunt $&shunt_share"
* A clamp that cannot take the current lets VOUT run away, and current that
* stays in the sense stack means the shunt is off.
  set conducting = 0
  if vout_dc < 10.5
    if shunt_share > 0.9
      set conducting = 1
    end
  end

  ac dec 40 100 1g
  let gain = -v(vout)/v(vsns)
  let gain_db = db(mag(gain) + 1e-12)
  let phase = 180/pi*cph(gain)
  let phase_dc = phase[0]
  let gain_end = gain_db[length(gain_db) - 1]

* A row below unity gain at every frequency cannot ring and has no margin.
  set crossed = 0
  if gain_db[0] > 0
    if gain_end < 0
      set crossed = 1
    end
  end
  if $crossed = 1
    let k = 1
    while gain_db[k] > 0
      let k = k + 1
    end
    let frac = gain_db[k - 1]/(gain_db[k - 1] - gain_db[k])
    let f_low = real(frequency[k - 1])
    let f_high = real(frequency[k])
    let fc_mhz = f_low*(f_high/f_low)^frac/1e6
    let margin = 180 + phase[k - 1] + frac*(phase[k] - phase[k - 1])
    echo "  crossover $&fc_mhz MHz, margin $&margin deg, phase at 100 Hz $&phase_dc deg"
    if abs(phase_dc) > 45
      echo "error: loop gain at 100 Hz is not in phase, so the feedback is not negative"
      set valid = 0
    end
    if margin < $pm_lowest
      set pm_lowest = "$&margin"
    end
  else
    echo "  no unity-gain crossover"
  end
end

* TOP CURRENT
if $conducting = 0
  echo "error: the clamp does not carry the top current in its shunt"
  set valid = 0
end
if $crossed = 0
  echo "error: no unity-gain crossover at the top current"
  set valid = 0
end
if $valid = 1
  echo "phase_margin_deg = $pm_lowest"
  echo "crossover_mhz = $&fc_mhz"
end
.endc

.end
