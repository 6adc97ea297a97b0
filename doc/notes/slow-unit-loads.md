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
widths set through `--at`, with the smaller driver of the control-current note).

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
tt,ss_hot,ff_hot,ss_cold --schematic --samples 0`. The first column is the same
deck on commit 8f517ce.

| Figure, slow mode | tt before | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Von | -42.5 mV | -34.8 mV | -38.6 mV | -42.9 mV | -29.5 mV |
| Voff | 35.6 mV | 64.9 mV | 62.7 mV | 61.9 mV | 69.1 mV |
| Turn-on time | 13.3 ns | 13.9 ns | 16.2 ns | 14.3 ns | 13.7 ns |
| Lateness | 20.9 ns | 9.8 ns | 15.1 ns | 14.6 ns | 5.6 ns |
| Idle current | 1.74 uA | 1.74 uA | 1.31 uA | 1.88 uA | 1.62 uA |
| Edge charge | 10.6 pC | 8.4 pC | 8.7 pC | 12.9 pC | 5.9 pC |

| Figure, fast mode | tt before | tt | ss_hot | ff_hot | ss_cold |
|---|---|---|---|---|---|
| Von | -21.4 mV | -16.9 mV | -13.3 mV | -24.1 mV | -11.2 mV |
| Voff | 74.2 mV | 67.2 mV | 67.0 mV | 66.3 mV | 75.5 mV |
| Turn-on time | 2.71 ns | 2.79 ns | 3.24 ns | 2.89 ns | 2.71 ns |
| Lateness | 0.99 ns | 1.30 ns | 1.49 ns | 1.47 ns | 1.14 ns |
| Idle current | 3.69 uA | 3.74 uA | 2.37 uA | 3.54 uA | 3.82 uA |
| Edge charge | 4.35 pC | 3.63 pC | 3.55 pC | 4.05 pC | 3.38 pC |

Voff sits at least 98.6 mV above Von in slow mode (ss_cold) and 80.2 mV in
fast mode (ss_hot), so both rows `voff_above_von_fast` and
`voff_above_von_slow` hold at every corner.
