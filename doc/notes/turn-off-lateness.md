# Turn-off lateness and reverse charge in fast mode

## First circuit

The first circuit's attempts (current-sink sense loads, then triode loads of
5 x 11 um and 5 x 8 um) were judged on runs under trapezoidal integration. The
core's VOUT current rang between +2.7 mA and -2.8 mA from one time point to the
next, so most of the 10.8% to 30.5% of reverse charge that those runs reported
was ringing. Under gear the same circuit gave 2.24% at tt and 7.8% at ss_hot,
with 1.08 ns and 2.14 ns of lateness on the fast bench. The count of attempts
started again under gear.

## Attempts under gear

The comparator bench swings the terminal at 0.15 V/ns before turn-on and lets
the switch drop fall at 0.09 V/ns. Its lateness is timed from the source
crossing VDDC, so it reads higher than the fast bench.

| Attempt | Change | Bench lateness tt / ss_hot | Fast bench, tt / ss_hot |
|---|---|---|---|
| 1 | turn-off sense of the fast legs at twice the width and half the load resistance | 1.08 / 1.54 ns | not run |
| 2 | four times the width | 0.98 / 1.36 ns | not run |
| 3 | driver from five stages to two after BB: DRV = not(GX, or ARM and BB) drives the output stage, the latch follows in parallel | 0.89 / 1.21 ns | 0.63% / 0.73% reverse charge, 0.41 / 0.57 ns |

The probe of the delay showed where the time went. From the terminal crossing
VDDC, the first circuit took 0.69 ns to BB and 0.77 ns from BB to the switch
gate at tt, and 1.26 ns and 0.93 ns at ss_hot. So the sense node, not the
logic, was the part that slowed at ss_hot. Its delay is the RC of the sense
output, so more sense current at the same density (drawn from the terminal, not
from VDDC) was the cheapest speed.

Attempt 3 met the row but raised the control current to 127 uA. Halving and
then quartering the fast legs' reference density (the sense devices keep their
width), a 40 x 20 um output stage and a firmer NA bypass brought it back to
106 uA at tt. Voff was then lowered from about 115 mV to about 70 mV (static,
comparator bench), because the switch had started to open before the current
zero, which cost VOUT at ss_hot.

The schematic figures of the built circuit are in the README.
