# Comparator thresholds with the drawn sense fingers

The comparator decks sweep the terminal at 1 mV/ns (0.07 mV/ns in slow mode)
and read Von and Voff where the switch gate passes half of VDDC. Each figure
therefore includes the decision delay times the sweep rate: at a ten times
slower sweep Von falls about 17 mV and Voff rises about 5.5 mV. We call them
thresholds at 1 mV/ns. The rows `voff_above_von_fast` and
`voff_above_von_slow` judge these figures.

## Sense fingers in the schematic

The drawing splits every matched device into fingers of one width: in the fast
leg the reference is 1 finger and the turn-on and turn-off sense devices 8 and
16 fingers, all of 1.25 um; in the slow unit 2 and 7 fingers of 0.42 um. LVS
merges parallel fingers, but the simulation does not, and the narrow 1.25 um
finger has a higher threshold than the single 10 um finger that the schematic
held before. The schematic now carries `nf` for every sense device, so the
drawn core and the schematic simulate the same devices.

With the fingers written in, both fast-mode thresholds fell by about 45 mV, and
we retuned the fast leg's loads on that schematic before the drawing. Each row
is `signoff sim signoff/abarect.toml comparator --corner tt --schematic
--samples 0`, the load sizes set through `--at` on a scratch copy of the cells.

| Fast leg | DON load (2 in series) | DOFF load | Von at tt | Voff at tt |
|---|---|---|---|---|
| sense as one 10 um finger (commit c1680c3) | 0.84/12 | 1.68/5.5 | -17.9 mV | 69.0 mV |
| sense as 8 and 16 fingers of 1.25 um | 0.84/12 | 1.68/5.5 | -63.6 mV | 24.4 mV |
| wider DON load | 1.2/12 | 1.68/5.5 | -47.7 mV | 24.4 mV |
| | 1.6/12 | 1.68/5.5 | -33.2 mV | 24.3 mV |
| shorter DOFF load | 1.8/12 | 1.68/3.2 | -27.4 mV | 88.1 mV |
| | 2.2/12 | 1.68/4.0 | -16.1 mV | 59.8 mV |
| built | 1.45/12 | 1.68/3.45 | -38.5 mV | 78.2 mV |

The DON load also sets how early the switch closes, and with it the VOUT ratio
at ss_hot (`signoff sim signoff/abarect.toml fast --corner tt,ss_hot
--schematic --samples 0`, DOFF load 1.68/3.45):

| DON load | Von at tt | VOUT ratio, ss_hot | Control current, tt |
|---|---|---|---|
| 2.0/12 | -21.6 mV | 0.8680 | 88.3 uA |
| 1.6/12 | -33.2 mV | 0.8718 | not run |
| 1.45/12 | -38.5 mV | 0.8733 | 91.1 uA |
| 1.3/12 | -44.0 mV | 0.8746 | 91.8 uA |

We took 1.45 um. It leaves Von 117 mV below Voff at tt and buys 0.005 of VOUT
ratio at ss_hot for 3 uA of control current, which the drawn core can afford.
The slow unit kept its loads of the fourth stage (slow-unit load note), which
were already tuned for its 0.42 um fingers.

## Schematic and drawn core side by side

Schematic: `signoff sim signoff/abarect.toml comparator comparator_slow
--corner tt,ss_cold,ss_hot,ff_hot --schematic --samples 0` on the committed
cells. Drawn core: the same decks in the clean-clone sign-off run of commit
a5cf141, on the folded extracted netlist.

| Fast mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Von, schematic | -38.0 mV | -26.9 mV | -34.3 mV | -51.9 mV |
| Von, drawn core | -36.4 mV | -25.3 mV | -32.3 mV | -50.4 mV |
| Voff, schematic | 78.2 mV | 91.9 mV | 72.2 mV | 66.5 mV |
| Voff, drawn core | 75.7 mV | 90.6 mV | 71.5 mV | 65.9 mV |
| Turn-on time, schematic | 2.73 ns | 2.71 ns | 3.18 ns | 2.75 ns |
| Turn-on time, drawn core | 2.95 ns | 2.92 ns | 3.45 ns | 2.99 ns |

| Slow mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Von, schematic | -35.6 mV | -31.0 mV | -39.3 mV | -43.3 mV |
| Von, drawn core | -34.9 mV | -30.4 mV | -38.2 mV | -42.6 mV |
| Voff, schematic | 66.2 mV | 70.3 mV | 63.7 mV | 63.1 mV |
| Voff, drawn core | 66.2 mV | 70.5 mV | 63.7 mV | 56.8 mV |

The drawn core's thresholds follow the schematic's within 2.5 mV at every
corner in fast mode. In slow mode they agree within 1.1 mV but for Voff at
ff_hot, 56.8 mV against 63.1 mV. The drawn turn-on is 0.2 to 0.3 ns longer,
the wiring of the squaring inverters and latches. Both columns come from the
comparator deck that takes its operating point 0.3 V below VDDC (note on two
bench faults found with the folded netlist); the tuning table above was run
before that change, which moved the schematic's thresholds by at most 1.8 mV.
