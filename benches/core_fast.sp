* rect_core alone in fast mode, 13.56 MHz, warm start with EMF calibration

.include ../cells/rect_core.spice

.param freq = 13.56meg
.param lcoil = 1u
.param rcoil = 4.26
.param cin = 3p
.param ctune = {1/((6.283185307*freq)**2*lcoil) - cin}
.param amp = {vdd*0.131}
.param vout0 = {vdd*0.89}
.csparam target = {vdd}
.csparam freq = {freq}

* COIL AND TANK
VEMF COILE TN sin(0 {amp} {freq})
RCOIL COILE L1 {rcoil}
LCOIL L1 TP {lcoil}
CTUNE TP TN {ctune}
VIP TP RFP 0
VIN TN RFN 0

* RECTIFIER
XCORE RFP RFN VCORE VDDC 0 SLOW rect_core
VICORE VCORE VOUT 0
VIDDC VOUT VDDC 0
RSLOW SLOW SLOWDRV 10k
VSLOW SLOWDRV 0 0

* LOAD
VILOAD VOUT LOAD 0
RLOAD LOAD 0 2k
CLOAD LOAD 0 1n
.ic v(load)={vout0} v(vout)={vout0}

.save v(rfp) v(rfn) v(vout) v(load) v(xcore.gatep) v(xcore.gaten)
.save i(vip) i(vin) i(viload) i(vicore) i(viddc)

.control
let period = 1/freq
let tstep = period/200
let tcal = 50*period
let tstop = 140*period
let amp = target*0.131
let pass = 0
let amplast = 0
let vpklast = 0
let slope = 1

* CALIBRATION
* Short passes scale the EMF until the terminal peak is within 0.4% of target.
* Each pass starts from the VOUT that the last one reached, and the step uses the
* slope of peak against EMF (log scale) seen so far, because the rectifier makes
* that slope far from one.
while pass < 4
  let pass = pass + 1
  tran $&tstep $&tcal
  let window = time ge (tcal - 20*period)
  let vpk = vecmax((v(rfp) - v(rfn))*window)
  let ratio = target/vpk
  let vnext = v(load)[length(time) - 1]
  echo "calibration pass $&pass amplitude $&amp peak $&vpk"
  if abs(ratio - 1) lt 0.004
    break
  end
  let slope = 1
  if pass gt 1
    let slope = ln(vpk/vpklast)/ln(amp/amplast)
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

* MEASURED RUN
alterparam vout0 = $&vnext
reset
tran $&tstep $&tstop
let vrfp = v(rfp)
let vrfn = v(rfn)
let irfp = i(vip)
let irfn = i(vin)
let vout = v(vout)
let iload = i(viload)
let icore = i(vicore)
let iddc = i(viddc)
let gatep = v(xcore.gatep)
let gaten = v(xcore.gaten)
* Switch currents. While a terminal is the higher one its NMOS is off, so its
* terminal current is the switch current plus a few uA of sense current. The
* other half cycle, which carries the NMOS return current, is masked.
let isp = i(vip)*(v(rfp) gt v(rfn))
let isn = i(vin)*(v(rfn) gt v(rfp))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata core_fast.dat vrfp vrfn irfp irfn vout iload icore iddc gatep gaten isp isn
echo "period = $&period" > core_fast.par
echo "target_peak = $&target" >> core_fast.par
echo "tstop = $&tstop" >> core_fast.par
.endc

.end
