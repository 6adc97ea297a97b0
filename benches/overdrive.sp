* abarect overdrive, 13.56 MHz, fast mode, clamp and junctions at {vdd}

.include ../cells/abarect.spice
.include junction_save.inc

.param freq = 13.56meg
.param lcoil = 1u
.param rcoil = 4.26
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
VSLOW SLOWDRV 0 0
RLOAD VOUT 0 2k
CLOAD VOUT 0 1n
.ic v(vout)={vout0}

.save v(rfp) v(rfn) v(vout)

.control
let period = 1/freq
let emf0 = 0.136
let tcal = 50*period
let tsteady = 140*period
let tafter = 0
let charged = 0
* No lift, because a start above the clamp would set the record's VOUT maximum.
* VOUT then rises into the clamp slowly, so the steady pass is longer.
let lift = 0

* CALIBRATION
.include calibrate.inc

* MEASURED RUN
* The calibration's last pass, settled and at the target peak.
let vrfp = v(rfp)
let vrfn = v(rfn)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata overdrive.dat all
echo "period = $&period" > overdrive.par
echo "target_peak = $&target" >> overdrive.par
echo "tstop = $&tsteady" >> overdrive.par
.endc

.end
