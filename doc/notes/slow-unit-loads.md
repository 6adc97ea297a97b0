# Slow-unit loads for the 0.42 um fingers

The slow unit's reference and sense PMOS are drawn as 2 and 7 fingers of
0.42 um (0.84 um and 2.94 um), so that both share one finger width. The sense
devices had been a single 1.5 um finger, wider than the reference's 0.42 um
and so with a slightly different threshold. At the narrow finger the sense
devices carry less current at the same terminal voltage, and on the schematic
at tt slow-mode Von fell from -35.6 to -42.5 mV and Voff from 68.7 to 35.6 mV
(`signoff sim signoff/abarect.toml comparator_slow --corner tt --schematic
--samples 0`). Fast-mode Voff fell from 78.6 to 74.2 mV, because the slow unit
stays on in fast mode.

We widened the triode loads so that they trip at the larger sense current
again. Their lengths, the reference chain and the sense and reference devices
are unchanged.

| Device | Before | After |
|---|---|---|
| XMLA1 to XMLA7 (DON load) | 1.0 um, l 20 um | 1.1 um, l 20 um |
| XMLB1 to XMLB5 (DOFF load) | 1.1 um, l 11 um | 1.7 um, l 11 um |

The thresholds move by about 55 mV per um of load width near these values, so
the widths were found from two sweeps (comparator_slow at tt, schematic, load
widths set through `--at`, with the 12 um output stage and 4 um driver of
attempt 2 in the control-current note).

| Load widths XMLA / XMLB | Slow-mode Von | Slow-mode Voff |
|---|---|---|
| 1.0 / 1.1 um | -42.5 mV | 35.6 mV |
| 1.25 / 2.0 um | -28.3 mV | 82.2 mV |
| 1.25 / 2.6 um | -28.2 mV | 108.7 mV |
| 1.13 / 1.7 um | -33.4 mV | 67.0 mV |
| 1.13 / 1.8 um | -33.4 mV | 72.3 mV |

## Results

Comparator decks on the schematic of the committed circuit, `signoff sim
signoff/abarect.toml comparator comparator_slow --corner
tt,ss_hot,ff_hot,ss_cold --schematic --samples 0`, with the smaller output
stage, driver and latch devices of the control-current note. The first column
is the same deck on commit 8f517ce.

| Figure, slow mode | tt before | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Von | -42.5 mV | -36.1 mV | -39.7 mV | -44.1 mV | -31.1 mV |
| Voff | 35.6 mV | 67.0 mV | 64.7 mV | 57.5 mV | 71.3 mV |
| Turn-on time | 13.3 ns | 13.9 ns | 16.2 ns | 14.2 ns | 13.7 ns |
| Lateness | 20.9 ns | 9.8 ns | 15.0 ns | 14.5 ns | 5.5 ns |
| Idle current | 1.74 uA | 1.74 uA | 1.31 uA | 1.88 uA | 1.61 uA |
| Edge charge | 10.6 pC | 8.7 pC | 9.0 pC | 13.3 pC | 6.1 pC |

| Figure, fast mode | tt before | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Von | -21.4 mV | -18.3 mV | -14.4 mV | -25.3 mV | -12.6 mV |
| Voff | 74.2 mV | 69.2 mV | 68.6 mV | 67.7 mV | 77.3 mV |
| Turn-on time | 2.71 ns | 2.76 ns | 3.19 ns | 2.85 ns | 2.67 ns |
| Lateness | 0.99 ns | 1.09 ns | 1.24 ns | 1.26 ns | 0.93 ns |
| Idle current | 3.69 uA | 3.73 uA | 2.36 uA | 3.53 uA | 3.81 uA |
| Edge charge | 4.35 pC | 3.82 pC | 3.73 pC | 4.26 pC | 3.56 pC |

Voff sits at least 101.6 mV above Von in slow mode (ff_hot) and 83.0 mV in
fast mode (ss_hot), so the rows `voff_above_von_fast` and `voff_above_von_slow`
hold at every corner.

The wider loads alone raise fast-mode Voff at tt from 74.2 to 77.5 mV (same
deck on commit 8f517ce with only XMLA and XMLB changed). The smaller output
stage, driver and latch devices bring it down to 69.2 mV, close to the
slow-mode Voff, and add 0.1 ns of lateness on the deck. We did not trace that
shift to one device.

The slow bench at tt on the committed circuit (`signoff sim
signoff/abarect.toml slow --corner tt --schematic --samples 0`) gives 2 gate
edges per period, 92.4% PCE and 0.074% of reverse charge, against 92.1% and
1.27% on commit 8f517ce. The same command also runs the 5.0 V case at tt,
which gives 2.7 gate edges per period at most and 2.4 at least, with 2.26% of
reverse charge (2.6 edges with the attempt-3 driver). The 5.0 V row is held at
ss_cold on the drawn core, where the schematic already gave up to three edges
a period (range crossings note). The 5.0 V case at tt was not run on commit
8f517ce, and neither case was run at ss_cold or on the drawn core.

## Status

The 0.42 um fingers and these loads went with the hand drawing and did not
land (note on the hand-placed core). The slow unit is again a 0.42 um
reference and 1.5 um sense devices, as in commit 54d282b.
