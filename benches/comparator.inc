.param vddc = {0.9*vdd}
.param ts = {1 + 12.56*slow}
.param tsweep = {0.4u*ts}
.csparam vsupply = {vddc}
.csparam ts = {ts}
.csparam tsweep = {tsweep}

* SUPPLY, SLOW PIN AND SWITCH LOAD
* The comparator draws from VDDC through its own ammeter, because the switch
* returns its current into the same rail.
VDDC VDDC 0 {vddc}
VICMP VDDC VDDCC 0
VSLOW SLOWDRV 0 {slow*1.8}
RSLOW SLOWDRV SLOW 10k
XCMP RF VDDCC VDDCC GATE DON DOFF 0 gate_comparator
XBANK SLOW VDDCC 0 RF VDDCC DON DOFF RFN VDDCC DONN DOFFN speed_bank
VRFN RFN 0 0
XMP VDDC GATE RF VDDC sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=20 ad=116 as=116 pd=412 ps=412

* TERMINAL STIMULUS
* A slow sweep up and down gives the static thresholds. The terminal then swings
* from ground as it does in the rectifier, crosses VDDC at 0.15 V/ns, and the
* switch drop later falls at 0.09 V/ns (13.56 times slower in slow mode).
VRF RFS 0 pwl(0 {vddc-0.1} 50n {vddc-0.1} {50n+tsweep} {vddc+0.3} {50n+2*tsweep} {vddc-0.1}
+ {60n+2*tsweep} 0 {2*tsweep+100n*ts-2n*ts} {vddc-0.3} {2*tsweep+100n*ts} {vddc-0.3}
+ {2*tsweep+104n*ts} {vddc+0.3} {2*tsweep+130n*ts} {vddc+0.3} {2*tsweep+131.3n*ts} {vddc+0.18}
+ {2*tsweep+133.3n*ts} {vddc} {2*tsweep+136n*ts} {vddc-0.3} {2*tsweep+145n*ts} 0 {2*tsweep+150n*ts} 0)
RRF RFS RF 5

.control
let tdyn = 2*tsweep + 100n*ts
let tend = tdyn + 50n*ts
let tstep = 50p*ts
tran $&tstep $&tend
let vsw = vsupply/2

* STATIC THRESHOLDS
* Read where the driver input switches, before the switch itself moves the terminal
meas tran t_on_static when v(xcmp.drv)=$&vsw rise=1
meas tran t_off_static when v(xcmp.drv)=$&vsw fall=1
meas tran vrf_on find v(rf) at=$&t_on_static
meas tran vrf_off find v(rf) at=$&t_off_static
let von_mv = 1000*(vrf_on - vsupply)
let voff_mv = 1000*(vrf_off - vsupply)
let voff_above_von_mv = voff_mv - von_mv

* DELAYS
meas tran t_cross_up when v(rfs)=$&vsupply rise=2
meas tran t_on when v(gate)=$&vsw fall=2
meas tran t_cross_down when v(rfs)=$&vsupply fall=2
meas tran t_off when v(gate)=$&vsw rise=2
let ton_ns = (t_on - t_cross_up)*1e9
let lateness_ns = (t_off - t_cross_down)*1e9

* IDLE CURRENT
let tidle0 = 60n + 2*tsweep
let tidle1 = tdyn - 5n*ts
meas tran icmp avg i(vicmp) from=$&tidle0 to=$&tidle1
let idle_ua = 1e6*icmp

echo "von_mv = $&von_mv"
echo "voff_mv = $&voff_mv"
echo "voff_above_von_mv = $&voff_above_von_mv"
echo "ton_ns = $&ton_ns"
echo "lateness_ns = $&lateness_ns"
echo "idle_ua = $&idle_ua"
.endc
