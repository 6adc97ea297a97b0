* abarect gate comparator: thresholds and delays in either mode

.include ../cells/gate_comparator.spice
.include ../cells/speed_bank.spice
.include ../cells/pass_stage.spice

.param vddc = 3.3
.param slow = 0
.param ts = {1 + 12.56*slow}
.csparam vsupply = {vddc}
.csparam tend = {700n+60n*ts}

* SUPPLY, SLOW PIN AND SWITCH LOAD
VDDC VDDC 0 {vddc}
VSLOW SLOWDRV 0 {slow*1.8}
RSLOW SLOWDRV SLOW 10k
XCMP RF VDDC VDDC GATE DON DOFF 0 gate_comparator
XBANK SLOW VDDC 0 RF VDDC DON DOFF RFN VDDC DONN DOFFN speed_bank
VRFN RFN 0 0
XMP VDDC GATE RF VDDC sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=412 ps=412

* TERMINAL STIMULUS
* Slow sweeps up and down for the static thresholds, then the slopes that the
* terminal and the switch drop show at the carrier: 0.15 V/ns before turn-on and
* 0.09 V/ns near turn-off in fast mode, 13.56 times slower in slow mode.
VRF RFS 0 pwl(0 2.8 100n 2.8 300n 3.5 400n 3.5 600n 2.8 700n 2.8 {700n+10n*ts} 3.1 {700n+12n*ts} {vddc}
+ {700n+14n*ts} 3.6 {700n+40n*ts} 3.6 {700n+41.3n*ts} {vddc+0.18} {700n+43.3n*ts} {vddc}
+ {700n+46n*ts} 3.0 {700n+60n*ts} 3.0)
RRF RFS RF 5

.control
tran 10p $&tend
let vsw = vsupply/2
meas tran t_on_static when v(gate)=$&vsw fall=1
meas tran t_off_static when v(gate)=$&vsw rise=1
meas tran vrf_on find v(rf) at=$&t_on_static
meas tran vrf_off find v(rf) at=$&t_off_static
let von_mv = 1000*(vrf_on - vsupply)
let voff_mv = 1000*(vrf_off - vsupply)
meas tran t_cross_up when v(rfs)=$&vsupply rise=2
meas tran t_on when v(gate)=$&vsw fall=2
meas tran t_cross_down when v(rfs)=$&vsupply fall=2
meas tran t_off when v(gate)=$&vsw rise=2
let ton_ns = (t_on - t_cross_up)*1e9
let lateness_ns = (t_off - t_cross_down)*1e9
meas tran iddc_ua avg i(vddc) from=0 to=100n
let idle_ua = -1e6*iddc_ua
echo "von_mv = $&von_mv"
echo "voff_mv = $&voff_mv"
echo "ton_ns = $&ton_ns"
echo "lateness_ns = $&lateness_ns"
echo "idle_ua = $&idle_ua"
.endc

.end
