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
cells. Drawn core: the same decks in the clean-clone sign-off run named in the
README.

| Fast mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Von, schematic | -38.5 mV | -27.0 mV | -36.0 mV | -53.7 mV |
| Von, drawn core | DRAWN_VON_FAST |
| Voff, schematic | 78.2 mV | 91.9 mV | 72.9 mV | 65.9 mV |
| Voff, drawn core | DRAWN_VOFF_FAST |
| Turn-on time, schematic | 2.73 ns | 2.71 ns | 3.18 ns | 2.75 ns |
| Turn-on time, drawn core | DRAWN_TON_FAST |

| Slow mode | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Von, schematic | -35.8 mV | -30.9 mV | -39.5 mV | -44.0 mV |
| Von, drawn core | DRAWN_VON_SLOW |
| Voff, schematic | 66.1 mV | 70.6 mV | 63.7 mV | 63.9 mV |
| Voff, drawn core | DRAWN_VOFF_SLOW |

DRAWN_SUMMARY
