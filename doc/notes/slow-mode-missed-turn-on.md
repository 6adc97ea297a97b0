# Slow mode misses turn-ons

In slow mode at tt (1 MHz, 2 kOhm with 1 nF) one comparator now and then fails to
close its switch for one to three periods. VOUT then wanders by about 1% between
blocks of ten periods, so the slow bench never settles to the 0.1% that the
measurement asks for, and `pce_slow` is not measured. Where it does conduct, PCE
over a window was 91%.

What was seen: at 1 MHz the 1 nF output droops about 0.6 V between half
cycles, so VDDC is near 2.4 V when the next terminal rises. On a missed period
the turn-off detector's output rises ahead of the turn-on detector's, the ready
latch clears with the gate latch still low, and the gate latch is never set.

A closer probe found one cause. When the terminal falls back below VOUT, the
turn-on sense output falls slowly in slow mode, so AB rises slowly. The ready
latch was set from AB while A was still high, the gate latch saw A and RDY
together and pulsed the switch on for about 1 ns with the terminal below VOUT.
The ready latch is now set from AC, a third inverter after A, so it is set only
once A has fallen. The comparator bench at tt is unchanged by this in both modes.

The slow bench still shows missed and doubled gate edges after the fix (about
one period in four between 60 and 120 us at tt), and VOUT still wanders by about
3% between blocks of ten periods. The remaining cause is open. In slow mode the
comparator bench gives Von near 104 mV and Voff near 35 mV on its 3.5 mV/ns
sweeps, so the turn-off sense trips before the turn-on sense on a rising
terminal. The slow unit's series triode stacks do not scale like the fast legs'
single devices (body effect on the upper devices of each stack), so the slow unit
runs near weak inversion and does not keep the fast mode's density.
