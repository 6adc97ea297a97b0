* EMF CALIBRATION
* Included in a bench's .control block once period, tcal and target are set.
* It also sets tmax, the step limit that the deck's measured run uses.
* Short passes scale the EMF until the terminal peak (either polarity, as the
* post script reads it) is within 0.4% of target.
* Each pass starts from the VOUT that the last one reached (vnext), and the step
* uses the slope of peak against EMF (log scale) seen so far, because the
* rectifier makes that slope far from one. Keep every pass at period/100 or
* finer, because gear on a coarser step damps and detunes the tank, and the
* measured run would then miss the 1% level check.
let calstep = period/200

* STEP LIMIT
* At 1 MHz a coarse step lets a comparator latch resolve inside one time point,
* where the solver may pick the wrong state, so every run of the deck, the
* measured one too, holds its step to 2 ns.
let tmax = calstep
if tmax gt 2n
  let tmax = 2n
end

let amp = target*0.131
let pass = 0
let amplast = 0
let vpklast = 0
let slope = 1
while pass < 4
  let pass = pass + 1
  tran $&calstep $&tcal 0 $&tmax
  let window = time ge (tcal - 20*period)
  let vpk = vecmax(abs(v(rfp) - v(rfn))*window)
  let ratio = target/vpk
  let vnext = v(vout)[length(time) - 1]
  echo "calibration pass $&pass amplitude $&amp peak $&vpk"
  * The first pass starts from a guessed VOUT, so it never ends the search
  if abs(ratio - 1) lt 0.004
    if pass gt 1
      break
    end
  end
  let slope = 1
  if pass gt 1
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
  let vnext = vnext*ratio
  alterparam amp = $&amp
  alterparam vout0 = $&vnext
  reset
end
