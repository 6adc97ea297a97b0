* abarect start-up from 0 V, slow mode, 1 MHz

.include ../cells/abarect.spice
.include junction_save.inc

.param freq = 1meg
.param lcoil = 10u
.param rcoil = 3.14
.param cin = 3p
.param ctune = {1/((6.283185307*freq)**2*lcoil) - cin}
* EMF amplitude, set by the calibration before every run
.param amp = 0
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

* RECTIFIER AND LOAD
XDUT RFP RFN VOUT 0 SLOW abarect
RSLOW SLOW SLOWDRV 10k
VSLOW SLOWDRV 0 1.8
RLOAD VOUT 0 2k
CLOAD VOUT 0 1n
.ic v(vout)={vout0}

.save v(rfp) v(rfn) v(vout) v(xdut.xcore.gatep) v(xdut.xcore.gaten)

.control
let period = 1/freq
let tstep = period/200
let emf0 = 0.107
let tcal = 40*period
let tsteady = 60*period
let tafter = 0
let charged = 0
let lift = 0
let tstop = 60*period

* CALIBRATION
.include calibrate.inc

* STEADY STATE
* The calibration's last pass, settled and at the target peak, gives the final
* VOUT that the start-up must reach.
let tfrom = tsteady - 20*period
meas tran final_vout avg v(vout) from=$&tfrom to=$&tsteady
set final = "$&final_vout"
let vrfp = v(rfp)
let vrfn = v(rfn)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata startup_slow_cal.dat vrfp vrfn vout

* START-UP
* Every node starts at 0 V with the EMF already at its calibrated amplitude.
alterparam vout0 = 0
reset
tran $&tstep $&tstop 0 $&tmax
let gatep = v(xdut.xcore.gatep)
let gaten = v(xdut.xcore.gaten)
wrdata startup_slow.dat all
echo "period = $&period" > startup_slow.par
echo "target_peak = $&target" >> startup_slow.par
echo "final_vout = $final" >> startup_slow.par
echo "tstop = $&tstop" >> startup_slow.par
echo "cal_tstop = $&tsteady" >> startup_slow.par
.endc

.end
