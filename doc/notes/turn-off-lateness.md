# Turn-off lateness and reverse charge in fast mode

`reverse_charge_fast` (at most 3%) is not met. Each attempt below is a
schematic run at tt. Lateness is from the comparator bench (drop falling at
0.09 V/ns) unless the fast bench is named.

| Attempt | Change | Voff | Lateness | Reverse charge |
|---|---|---|---|---|
| 1 | current-sink sense loads | -7 mV | 5.0 ns (3.5 ns on the fast bench) | 35% |
| 2 | triode loads, turn-off load 5 x 11 um | 51 mV | 2.3 ns | not run |
| 3 | turn-off load 5 x 8 um | 96 mV | 1.46 ns (1.46 ns on the fast bench) | 17.8% |

With attempt 3 and the later logic fixes, the CI sign-off run of commit 14e0ed3
gave 1.40 ns of lateness on the fast bench at tt and reverse charge from 10.8%
to 30.5% over the corners (30.5% at tt), so the worst cycle moves a lot from run
to run.

The delay from the sense threshold to the gate is about 2.5 ns (1.3 ns of sense
swing, 1.1 ns of logic and driver), twice the plan's 1.2 ns. Voff cannot grow
further, because it must stay below the peak switch drop (about 0.18 V) or
turn-off is never armed.

Part of the reverse charge is not late conduction. Between conductions the
core's VOUT pin carries about 0.3 mA in step with the terminal slope (about 2 pF
of coupling from each terminal), and the measurement counts every charge that
flows back out of the pin. This path has not been traced to a device yet.

Next steps: a faster sense stage (more current in the sense legs, which is drawn
from RF and not from the control budget), one stage less in the driver path, and
the displacement path above.
