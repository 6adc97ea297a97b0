* abarect pass stage: switch resistances and gate charge

.include ../cells/pass_stage.spice

* BIAS
* VOUT at 3.3 V and RFP 10 mV above it while GATEP falls to ground. RFN sits at
* ground, so MN1 is off during the PMOS run; the NMOS run then raises RFN.
VOUT VOUT 0 3.3
VWELL WELL 0 3.3
VRFP RFP 0 3.31
VGN GATEN 0 3.3
XPASS RFP RFN VOUT GATEP GATEN WELL WELL 0 pass_stage
VGP GATEP 0 pwl(0 3.3 1n 3.3 3n 0)
VRFN RFN 0 0

.control
tran 5p 10n
meas tran ip find i(vrfp) at=10n
let rp_ohm = -0.01/ip
meas tran qg integ i(vgp) from=1n to=10n
let qg_pc = 1e12*abs(qg)
echo "rp_ohm = $&rp_ohm"
echo "qg_pc = $&qg_pc"

* NMOS RUN
alter vrfp dc = 0.01
alter vrfn dc = 3.3
alter vgp pwl = [ 0 3.3 1 3.3 ]
op
let rn_ohm = -0.01/i(vrfp)
echo "rn_ohm = $&rn_ohm"
.endc

.end
