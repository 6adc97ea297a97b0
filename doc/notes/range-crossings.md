# Range crossings

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow: the input at 3.3 and 5.0 V peak at ss and -20 C
and at ff and 85 C, and the passives against the transistors (ss with low
resistors and capacitors at -20 C, ff with high ones at 85 C). The corners are
in `benches/crossings.toml`, and each figure below came from

    signoff sim benches/crossings.toml BENCH --corner CORNER

on the schematic of commit 709903c (`make crossings` runs them all). The
comparator decks set VDDC to 0.9 of the input peak, so the 3.3 V and 5.0 V
crossings run the comparator at 2.97 V and 4.5 V. The pass stage bench does not
use the input level, so its figure depends only on process and temperature.

| Corner | Comparator fast: Von, Voff, ton, lateness | Comparator slow: Von, Voff, ton, lateness | Pass stage: Rp, Rn, Qg | Clamp margin | Fast bench: PCE, VOUT ratio, reverse charge, gate edges | Slow bench: PCE, VOUT ratio, gate edges |
|---|---|---|---|---|---|---|
| ss, -20 C, 3.3 V | 12 mV, 77 mV, 2.6 ns, 1.0 ns | -6 mV, 58 mV, 18 ns, 11 ns | 15.2, 8.8 Ohm, 1.71 pC | 67.9 deg | 84.3%, 0.877, 0.65%, 2 | 92.4%, 0.895, 2 |
| ss, -20 C, 5.0 V | -53 mV, 63 mV, 2.0 ns, 0.8 ns | -56 mV, 52 mV, 14 ns, 7.6 ns | as above | 67.9 deg | 83.1%, 0.919, 0.68%, 2 | 90.1%, 0.898, **3 and 2.5** |
| ff, 85 C, 3.3 V | 3 mV, 66 mV, 2.8 ns, 1.5 ns | -6 mV, 62 mV, 20 ns, 19 ns | 17.9, 11.6 Ohm, 1.83 pC | 74.6 deg | 82.5%, 0.871, 0.67%, 2 | 90.2%, 0.890, 2 |
| ff, 85 C, 5.0 V | -66 mV, 50 mV, 2.1 ns, 1.5 ns | -62 mV, 35 mV, 15 ns, 16 ns | as above | 74.6 deg | 81.0%, 0.909, 0.65%, 2 | 88.6%, 0.895, 2 |
| ss, -20 C, 3.6 V, low R and C | 1 mV, 76 mV, 2.5 ns, 0.9 ns | -14 mV, 63 mV, 18 ns, 9.6 ns | 15.2, 8.8 Ohm, 1.71 pC | 70.2 deg | 84.4%, 0.887, 0.66%, 2 | 92.3%, 0.896, 2 |
| ff, 85 C, 3.6 V, high R and C | -9 mV, 62 mV, 2.7 ns, 1.5 ns | -16 mV, 57 mV, 19 ns, 18 ns | 17.9, 11.6 Ohm, 1.83 pC | 71.4 deg | 82.5%, 0.880, 0.68%, 2 | 90.1%, 0.892, 2 |

Every block works at every crossing, and every fast-bench figure meets its row.
Static Voff stays above static Von in both modes everywhere, by 63 mV at least.

One case misses on the schematic: slow mode at 5.0 V, ss and -20 C, gives three
gate edges per period on one switch and 2.5 on the other (a switch that reopens
within some half cycles), although PCE stays at 90.1%. It is kept as the
project's row `slow_mode_no_chatter_5v0` in `signoff/abarect.toml`, which runs
on the extracted core. There it gives two edges per period and 90.5% PCE
(`signoff sim signoff/abarect.toml slow --corner ss_cold --at vdd=5.0` on
commit 5af19d1's tree with the drawn core), so the row is met. The schematic
case is not mended: the wiring of the drawn core slows the sense outputs enough
to hide it, and a margin against it is still owed.
