# Slow mode misses turn-ons

In the first circuit one comparator now and then failed to close its switch in
slow mode (1 MHz, SLOW high), or closed it twice, so VOUT wandered by about 1%
between blocks of ten periods and `pce_slow` was never measured. Three causes
were found, one after the other.

- **Ready latch set on a slow edge.** When the terminal fell back below VOUT,
  the turn-on sense output fell slowly in slow mode, and the ready latch was set
  while A was still high, so the gate latch pulsed the switch for about 1 ns.
  Fixed in the first circuit by setting the ready latch from AC, a third
  inverter after A.
- **Arming raced the gate latch.** Turn-off was armed by "drop above Voff while
  the gate latch is set". After a late slow-mode closure the drop already
  exceeds Voff when the latch sets, so arming and set raced, and a drop that
  settled below the slow-mode Voff (about 0.09 V against 113 mV) opened the
  switch again after 2 ns. Fixed by arming on the switch's own closure (CL, the
  switch gate past VDDC/2) together with B, and by a slow unit whose Voff sits
  near 55 mV, below that drop, while Von stays near -25 mV.
- **Latches resolved inside one time step.** With the step at period/200 (5 ns
  at 1 MHz) ngspice took single steps of about 2 ns across a sense edge, and
  solved A, B, the arm latch and the gate latch together in one time point. The
  arm latch then came up set without a closure in some periods. A 40 us run of
  the slow bench at tt gave 0 to 4 gate edges per period with the default step
  and exactly 2 in every period with the largest step held to 2 ns, 1 ns or
  0.5 ns. Every deck now holds the step to 2 ns (the 13.56 MHz decks already
  step at 0.37 ns), which costs about 30% more CPU at 1 MHz.

With these fixes the slow bench at tt gives two gate edges per period and 91.6%
PCE, and the 1 MHz fast-mode bench 89.7% (schematic, `signoff sim` at tt).

The slow unit first carried 1 uA in each sense device while the fast legs
carried about 46 uA, so slow-mode turn-off came 36 ns after the terminal fell
through VDDC on the comparator bench. Its sense devices and loads are now 3.6
times wider than its reference, which brings the current ratio near 13 and the
slow-mode turn-off lateness to about 14 ns on the comparator bench at tt.
