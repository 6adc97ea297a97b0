* abarect SLOW raised during a 1 MHz run, fast mode to slow mode, warm start with EMF calibration

.include ../cells/rect_core.spice
.include ../cells/clamp.spice

.param freq = 1meg
.param lcoil = 10u
.param rcoil = 3.14
.param cin = 3p
.param ctune = {1/((6.283185307*freq)**2*lcoil) - cin}
* EMF amplitude, set by the calibration before every run
.param amp = 0
.param vout0 = {vdd*0.89}
.param tchange = {56/freq}
.csparam target = {vdd}
.csparam freq = {freq}
.csparam tchange = {tchange}

* COIL AND TANK
VEMF COILE TN sin(0 {amp} {freq})
RCOIL COILE L1 {rcoil}
LCOIL L1 TP {lcoil}
CTUNE TP TN {ctune}
VIP TP RFP 0
VIN TN RFN 0

* RECTIFIER
* SLOW starts low, as an unpowered controller leaves it, and rises in 5 ns at
* the end of each calibration pass's level window.
XCORE RFP RFN VCORE VDDC 0 SLOW rect_core
VICORE VCORE VOUT 0
VIDDC VOUT VDDC 0
XCLAMP VOUT VOUT 0 clamp
RSLOW SLOW SLOWDRV 10k
VSLOW SLOWDRV 0 pwl(0 0 {tchange} 0 {tchange + 5e-9} 1.8)

* LOAD
VILOAD VOUT LOAD 0
RLOAD LOAD 0 2k
CLOAD LOAD 0 1n
.ic v(load)={vout0} v(vout)={vout0}
* Each pass starts with the tank charged and skips the operating point,
* because an empty tank lets VOUT sag to about 1.3 V while it builds up. At
* t = 0 the EMF's phase puts RFN at its peak with no coil current. The other
* inner nodes start at 0 V, and VOUT takes some fifteen periods to recover from
* that start. The change comes 56 periods into the pass, after that recovery
* and the 40 settled periods that the post script reads before the change.
.ic v(rfn)={vdd} v(tn)={vdd} v(coile)={vdd} v(l1)={vdd} v(rfp)=0 v(tp)=0
.ic v(vcore)={vout0} v(vddc)={vout0} v(xcore.gatep)={vout0} v(xcore.gaten)={vout0}
.ic v(xcore.wellp)={vout0} v(xcore.welln)={vdd}

.save v(rfp) v(rfn) v(vout) v(slow) v(xcore.gatep) v(xcore.gaten)

.control
let period = 1/freq
let emf0 = 0.107
let tcal = 25*period
let tsteady = 56*period
let tafter = 50*period
let charged = 1
let lift = 0

* CALIBRATION
* The first pass stays in fast mode. Every later pass runs on 50 periods past
* the change, which lies at the end of its level window, so the last pass is
* the measured run.
.include calibrate.inc

* MEASURED RUN
let tstop = tsteady + tafter
let vrfp = v(rfp)
let vrfn = v(rfn)
let vout = v(vout)
let slow = v(slow)
let gatep = v(xcore.gatep)
let gaten = v(xcore.gaten)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata slow_change.dat vrfp vrfn vout slow gatep gaten
echo "period = $&period" > slow_change.par
echo "target_peak = $&target" >> slow_change.par
echo "tstop = $&tstop" >> slow_change.par
echo "t_change = $&tchange" >> slow_change.par
.endc

.end
