* rect_core alone in fast mode, 13.56 MHz, warm start with EMF calibration

.include ../cells/rect_core.spice

.param freq = 13.56meg
.param lcoil = 1u
.param rcoil = 4.26
.param cin = 3p
.param ctune = {1/((6.283185307*freq)**2*lcoil) - cin}
* EMF amplitude, set by the calibration before every run
.param amp = 0
.param vout0 = {vdd*0.92}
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
let emf0 = 0.129
let tcal = 50*period
let tsteady = 80*period
let tafter = 0
let charged = 0
let lift = 1

* CALIBRATION
.include calibrate.inc

* MEASURED RUN
* The calibration's last pass, settled and at the target peak.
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
echo "tstop = $&tsteady" >> core_fast.par
.endc

.end
