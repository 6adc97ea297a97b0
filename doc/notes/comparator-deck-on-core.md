# Comparator decks on the drawn core

The comparator decks first simulated the schematic gate_comparator and
speed_bank with a 400 um PMOS as the switch. Once abarect was judged on the
extracted core, the Voff-above-Von rows and the model's thresholds and delays
still came from the schematic, which has none of the logic wiring. The decks now
instantiate rect_core itself, hold RFN at ground, and read the switch gate GATEP,
which is labelled on metal and has the same name in the schematic.

| Figure at tt, fast mode | Schematic blocks | Drawn core |
|---|---|---|
| ton_ns | 2.58 | 3.52 |
| lateness_ns (26 ns hold) | 1.19 | 2.18 |
| idle_ua | 3.3 (one side) | 3.5 (both sides and bank) |

Both columns come from `signoff sim signoff/abarect.toml comparator --corner tt`
before and after the change, before the AB inverter change of the VOUT ratio
note.

The turn-off delay grows with the time that the switch has been closed. With
the deck's first 26 ns hold the lateness was 2.18 ns, with a 4 ns hold 1.33 ns,
while the fast bench shows 0.15 to 0.2 ns at tt. The hold is now 8 ns, about
one fast-mode conduction, which gives 1.60 ns. The deck's lateness is judged on
a 0.09 V/ns drop and the bench's on the real one, so the two still differ.

The deck also prints what the model needs: the slopes of its own ramps, the
closed-switch supply current and the charge of one switching cycle beyond the
idle current.

ngspice's `meas ... deriv v(rfs) at=` found nothing on the PWL source, so the
slopes are taken from two `find` points on one segment of the ramp.
