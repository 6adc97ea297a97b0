.param vddc = {0.9*vdd}
.param ts = {1 + 12.56*slow}
.param tsweep = {0.4u*ts}
.param tr = 100n
.csparam vsupply = {vddc}
.csparam ts = {ts}
.csparam tsweep = {tsweep}
.csparam tr = {tr}

* SUPPLY AND SLOW PIN
* VOUT and VDDC share one source, each through its own ammeter, so that the
* comparators' current is read apart from the switch current.
VSUP SUP 0 {vddc}
VIOUT SUP VOUT 0
VIDDC SUP VDDC 0
VSLOW SLOWDRV 0 {slow*1.8}
RSLOW SLOWDRV SLOW 10k

* CORE
* RFN is held at ground, as the NMOS holds it while RFP conducts.
XCORE RF RFN VOUT VDDC 0 SLOW rect_core
VRFN RFN 0 0

* TERMINAL STIMULUS
* The operating point is taken with the terminal 0.3 V below VDDC, below Von
* at every corner and supply, where each latch has one state: at 0.1 V below,
* the gate latch could start set at 4.5 V. The terminal then rises to 0.1 V
* below VDDC at 2 mV/ns, which kicks NA little, and after tr and 50 ns more a
* slow sweep up and down gives the thresholds at 1 mV/ns. The
* terminal then swings from ground as it does in the rectifier, crosses VDDC at
* 0.15 V/ns, stays above it for 8 ns, about one fast-mode conduction, and the
* switch drop then falls at 0.09 V/ns (13.56 times slower in slow mode). The
* turn-off delay grows with the time the switch has been closed, so the hold
* is not made longer.
VRF RFS 0 pwl(0 {vddc-0.3} {tr} {vddc-0.1} {tr+50n} {vddc-0.1} {tr+50n+tsweep} {vddc+0.3}
+ {tr+50n+2*tsweep} {vddc-0.1} {tr+60n+2*tsweep} 0 {tr+2*tsweep+300n*ts-2n*ts} {vddc-0.3}
+ {tr+2*tsweep+300n*ts} {vddc-0.3} {tr+2*tsweep+304n*ts} {vddc+0.3} {tr+2*tsweep+312n*ts} {vddc+0.3}
+ {tr+2*tsweep+313.3n*ts} {vddc+0.18} {tr+2*tsweep+315.3n*ts} {vddc} {tr+2*tsweep+318n*ts} {vddc-0.3}
+ {tr+2*tsweep+327n*ts} 0 {tr+2*tsweep+500n*ts} 0)
RRF RFS RF 5

.control
let tdyn = tr + 2*tsweep + 300n*ts
let tend = tdyn + 200n*ts
let tstep = 50p*ts
tran $&tstep $&tend
let vsw = vsupply/2
* Edges are counted from just before the sweep
let tsw0 = tr + 40n

* THRESHOLDS AT 1 mV/ns
* Read where the switch gate passes half of VDDC. Each includes the decision
* delay times the sweep rate: a ten times slower sweep reads Von about 17 mV
* lower and Voff about 5.5 mV higher.
meas tran t_on_static when v(xcore.gatep)=$&vsw td=$&tsw0 fall=1
meas tran t_off_static when v(xcore.gatep)=$&vsw td=$&tsw0 rise=1
meas tran vrf_on find v(rf) at=$&t_on_static
meas tran vrf_off find v(rf) at=$&t_off_static
let von_mv = 1000*(vrf_on - vsupply)
let voff_mv = 1000*(vrf_off - vsupply)
let voff_above_von_mv = voff_mv - von_mv

* DELAYS
meas tran t_cross_up when v(rfs)=$&vsupply td=$&tsw0 rise=2
meas tran t_on when v(xcore.gatep)=$&vsw td=$&tsw0 fall=2
meas tran t_cross_down when v(rfs)=$&vsupply td=$&tsw0 fall=2
meas tran t_off when v(xcore.gatep)=$&vsw td=$&tsw0 rise=2
let dt = 0.2n*ts
let ta = t_cross_up - dt
let tb = t_cross_up + dt
meas tran vup_a find v(rfs) at=$&ta
meas tran vup_b find v(rfs) at=$&tb
let ta = t_cross_down - 2*dt
let tb = t_cross_down
meas tran vdown_a find v(rfs) at=$&ta
meas tran vdown_b find v(rfs) at=$&tb
let ton_ns = (t_on - t_cross_up)*1e9
let lateness_ns = (t_off - t_cross_down)*1e9
let ramp_on_v_per_ns = (vup_b - vup_a)/(2*dt)*1e-9
let ramp_off_v_per_ns = (vdown_a - vdown_b)/(2*dt)*1e-9

* IDLE CURRENT
* Both comparators and the bank, taken 140 ns after the terminal falls (1.9 us
* in slow mode), once NA has settled
let tidle0 = tr + 2*tsweep + 200n*ts
let tidle1 = tdyn - 5n*ts
meas tran iidle avg i(viddc) from=$&tidle0 to=$&tidle1
let idle_ua = 1e6*iidle

* SUPPLY CURRENT WHILE THE SWITCH IS CLOSED
let thold0 = tdyn + 6n*ts
let thold1 = tdyn + 11n*ts
meas tran ion avg i(viddc) from=$&thold0 to=$&thold1
let closed_ua = 1e6*(ion - iidle)

* CHARGE OF THE EDGES
* Drawn from VDDC from just before the terminal rises until NA has settled
* again after it falls, beyond the idle current and beyond the closed-switch
* current over the 8 ns hold (108 ns in slow mode)
let tcycle0 = tdyn - 5n*ts
let thold = 8n*ts
meas tran qcycle integ i(viddc) from=$&tcycle0 to=$&tend
let edges_pc = 1e12*(qcycle - iidle*(tend - tcycle0) - (ion - iidle)*thold)

echo "von_mv = $&von_mv"
echo "voff_mv = $&voff_mv"
echo "voff_above_von_mv = $&voff_above_von_mv"
echo "ton_ns = $&ton_ns"
echo "lateness_ns = $&lateness_ns"
echo "ramp_on_v_per_ns = $&ramp_on_v_per_ns"
echo "ramp_off_v_per_ns = $&ramp_off_v_per_ns"
echo "idle_ua = $&idle_ua"
echo "closed_ua = $&closed_ua"
echo "edges_pc = $&edges_pc"
.endc
