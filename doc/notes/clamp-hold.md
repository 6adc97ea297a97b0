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
reference-based detector. Note that at 5 mA VOUT reaches 5.6 to 6.6 V, above the
5.5 V gate rating, so the largest input that the clamp must survive also needs
to be settled.

## On the redrawn core

The stretch row `clamp_hold` is missed in the clean-clone sign-off run of
commit a5cf141: VOUT at 5.0 V peak is 4.619 V at tt, 4.609 V at ss_cold,
4.606 V at ff_hot and 4.537 V at ss_hot (overdrive bench), against 4.59 V at
worst in the run of commit 22f1ddb. The clamp's cells did not change. The
rectifier in front of it now delivers more: its VOUT ratio at 3.6 V rose from
0.871 to 0.882 at tt. No run separated the two; the row is a stretch row and
gates nothing, and the clamp's binding row, `clamp_stability`, is met
(67.9 deg at ss_cold).
