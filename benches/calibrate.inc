* EMF CALIBRATION
* Included in a bench's .control block once these are set:
*   period   carrier period
*   target   terminal peak to reach (either polarity, as the post script reads it)
*   emf0     first guess of the EMF amplitude over target
*   tcal     length of the first pass, which starts from the deck's vout0
*   tsteady  length of every later pass, each starting from the VOUT that the
*            last one reached
*   lift     1 where the empty tank builds up within a few periods while the
*            load drains the 1 nF (13.56 MHz): VOUT dips by about 0.35 V and then
*            recovers with the output time constant of about 27 periods, so the
*            next pass starts higher by the dip seen in this one. 0 at 1 MHz,
*            where the tank takes microseconds to build, VOUT falls far and
*            settles again within 35 periods on its own.
* Passes scale the EMF until the terminal peak over the last 20 periods is
* within 0.4% of target. From the third pass on, the step uses the slope of
* peak against EMF (log scale) between the last two passes of tsteady, because
* the rectifier makes that slope far from one. The first pass is shorter and
* less settled, so it gives no slope.
* The loop ends on a later pass (never on the first, which starts from a
* guessed VOUT) that is within 0.4%, so the vectors in memory are that pass's
* settled run of tsteady, and the deck writes its steady record from them.
* After eight passes the last one stands, and the post script's own level and
* settling checks judge it. A core with a broken driver needs 6.7 to 8.0 times
* the first guess of the EMF and reaches its level on the sixth pass.
* Keep every pass at period/100 or finer, because gear on a coarser step damps
* and detunes the tank, and the run would then miss the 1% level check.
let calstep = period/200

* STEP LIMIT
* At 1 MHz a coarse step lets a comparator latch resolve inside one time point,
* where the solver may pick the wrong state, so every run of the deck holds
* its step to 2 ns.
let tmax = calstep
if tmax gt 2n
  let tmax = 2n
end

let amp = target*emf0
alterparam amp = $&amp
reset
let pass = 0
let tend = tcal
let amplast = 0
let vpklast = 0
let slope = 1
while pass < 8
  let pass = pass + 1
  tran $&calstep $&tend 0 $&tmax
  let window = time ge (tend - 20*period)
  let vpk = vecmax(abs(v(rfp) - v(rfn))*window)
  let ratio = target/vpk
  let vstart = v(vout)[0]
  let vend = v(vout)[length(time) - 1]
  let early = time le (10*period)
  let vdip = vecmin(v(vout)*early + 100*(1 - early))
  let vnext = vend*ratio + lift*(vstart - vdip)
  echo "calibration pass $&pass amplitude $&amp peak $&vpk start $&vstart dip $&vdip end $&vend"
  if abs(ratio - 1) lt 0.004
    if pass gt 1
      break
    end
  end
  let slope = 1
  if pass gt 2
    if abs(amp - amplast) gt 1e-6*amp
      let slope = ln(vpk/vpklast)/ln(amp/amplast)
    end
  end
  if slope lt 0.3
    let slope = 0.3
  end
  if slope gt 3
    let slope = 3
  end
  let amplast = amp
  let vpklast = vpk
  let amp = amp*ratio^(1/slope)
  let tend = tsteady
  alterparam amp = $&amp
  alterparam vout0 = $&vnext
  reset
end
