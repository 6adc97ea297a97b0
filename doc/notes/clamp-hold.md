# Clamp hold at 5.0 V input

The diode-stack clamp meets its leakage (3.0 uA at 4.5 V, ff_hot, limit 5 uA)
and its loop margin (67.9 deg lowest, ss_cold), but the stretch row
`clamp_hold` (VOUT at most 4.6 V at 5.0 V input) is estimated at 4.68 to 4.70 V
from the clamp_dc bench at every corner.

Cause: between 3 uA at ff_hot and milliamps at ss_cold the sense stack needs
about 2.1 V of VOUT (1.1 V of slope within a corner, 0.5 V of temperature and
0.3 to 0.4 V of process). Stacks of 3 to 6 PMOS or NMOS diodes, W/L from 0.1 to
10, pull-downs from 180 kOhm to 1 MOhm and shunts from 200 to 1000 um were
searched, and every candidate tuned to the leakage limit reached 6.4 to 6.9 V at
5 mA, ss_cold.

A fix needs more loop gain, a gain stage between the stack and the shunt or a
reference-based detector. The clamp's 5 mA point is at 6.14 V at tt, 6.60 V at
ss_cold, 6.00 V at ss_hot and 5.62 V at ff_hot, above the 5.5 V gate rating
(`signoff sim signoff/abarect.toml clamp_dc --schematic --samples 0` at each
corner in turn, on commit dbe14c6). The clamp therefore does not protect the
devices from a coupling above 5.0 V peak, so the input must stay within
5.0 V peak.

## On the redrawn core

The stretch row `clamp_hold` is missed in the clean-clone sign-off run of
commit a5cf141: VOUT at 5.0 V peak is 4.619 V at tt, 4.609 V at ss_cold,
4.606 V at ff_hot and 4.537 V at ss_hot (overdrive bench), against 4.59 V at
worst in the run of commit 22f1ddb. The clamp's cells did not change.

Three shorter sense stacks, each PMOS diode at L 2.7, 2.5 and 2.2 um in place
of 3 um (`signoff sim signoff/abarect.toml overdrive --corner
tt,ss_cold,ff_hot --samples 0 --at vdd=5.0` and `clamp_dc clamp_loop --corner
tt,ss_cold,ss_hot,ff_hot --samples 0` on scratch copies of commit 0f59e84):

| Stack L | Leakage at 4.5 V, ff_hot | Phase margin, ss_cold | VOUT at 5.0 V: tt, ss_cold, ff_hot |
|---|---|---|---|
| 3 um (as built) | 2.98 uA | 67.9 deg | 4.619, 4.609, 4.606 V |
| 2.7 um | 4.07 uA | 67.4 deg | 4.619, 4.609, 4.604 V |
| 2.5 um | 5.20 uA | 67.0 deg | 4.618, 4.610, 4.603 V |
| 2.2 um | 8.12 uA | 66.4 deg | 4.619, 4.610, 4.600 V |

VOUT at 5.0 V peak does not move with the stack: the clamp hardly conducts
there, and VOUT is what the rectifier delivers, 0.92 of the input peak. The
redrawn core's higher VOUT ratio (0.882 against 0.871 at 3.6 V and tt) is
what lifted it past 4.6 V. A clamp that holds 4.6 V at tt would have to sink
milliamps below 4.6 V while leaking under 5 uA at 4.5 V and ff_hot, which the
diode stack cannot do (above); it needs the gain stage or reference named
above. The rectifier is not made worse to meet the row. It is a stretch row
and gates nothing, and the clamp's binding row, `clamp_stability`, is met
(67.9 deg at ss_cold). The leakage of the last two trials is over the 5 uA
budget, so none was kept.
