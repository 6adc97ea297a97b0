# The SLOW-change bench

The bench raises SLOW while the rectifier runs at 1 MHz in fast mode, with the
coil, tuning and load of the other 1 MHz benches. Its post script
(`python3 -m measure slow_change`) gives the three SLOW-change rows, which run
at tt, ss_cold, ss_hot and ff_hot. It uses the shared EMF calibration, and the
last calibration pass is the measured run.

## How the bench works

- Every pass starts with the tank charged and skips the operating point
  (`uic`). At t = 0 the EMF's phase puts RFN at its peak with no coil
  current, so the deck sets the tuning capacitor and the coil nodes to the
  target peak with RFN high, and VOUT, VDDC, the switch gates and the wells
  to their warm values. The other inner nodes start at 0 V.
- The first pass runs 25 periods in fast mode and gives the EMF its first
  correction.
- Every later pass runs 56 periods in fast mode, raises SLOW in 5 ns at the
  end of its level window and runs 50 periods more in slow mode. The loop
  stops on the first later pass whose terminal peak is within 0.4% of the
  target, and that pass is written as the record.
- A charged pass starts VOUT from the mean of the last pass's level window.
  The last sample, which the other benches use, falls on the ripple top at
  1 MHz.

The other calibrated benches set `tafter` and `charged` to 0, which leaves
their passes as they were. A run that stops after two passes simulates 131
periods, against 230 for the bench of commit 54d282b (passes of 40 and 40,
then a measured run of 150). Each further pass adds 106 periods.

The post script reads the record as follows:

| Span of the record | Check or figure |
|---|---|
| 40 periods before the change | VOUT settled (means of its two 20-period spans within 0.1%), input peak within 1% of the target |
| Start of the record to the change | SLOW below 0.3 V |
| Last 40 periods | VOUT settled, SLOW above 1.5 V |
| From the change to the end | `vout_dip_ratio`, the lowest one-period mean of VOUT over the mean of the 20 periods before the change |
| Last 20 periods | `gate_edges` and `gate_edges_min` of either switch |

A run that fails a check gives no figure, and its rows fail.

## Runs

Every run below simulates the drawn core (`make layout netlist`, the extracted
netlist folded by fingers) with the clamp as a schematic, on the core of
commit 32c17bc. The command was `signoff sim signoff/abarect.toml slow_change
--corner CORNERS --samples 0`, with up to three runs at a time while other
simulations kept the remaining cores busy. Seconds a run are taken from the
run folder's file times, from the deck to the post script's log. The settling
figure is the change of mean VOUT between the two 20-period spans that the
check compares.

The bench as committed gave these figures (drawn core):

| Corner | vout_dip_ratio | gate_edges_min | gate_edges | Settling before, after the change | Input peak before the change | Seconds a run |
|---|---|---|---|---|---|---|
| tt | 1.0085 | 2 | 2 | 0.021%, 0.022% | -0.28% | 222 |
| ss_cold | 1.0253 | 2 | 2 | 0.019%, 0.030% | -0.29% | 231 |
| ss_hot | 1.0074 | 2 | 2 | 0.017%, 0.014% | -0.14% | 216 |
| ff_hot | 1.0090 | 2 | 2 | 0.014%, 0.017% | -0.31% | 192 |

Every run stopped after its second pass, which the calibration read 0.14% to
0.31% below the target. A core that moves the second pass past 0.4% costs a
third pass, about 180 s more. The limits are a dip ratio of at least 0.9 and
two gate edges a period, so every row is met at every corner. The bench of
commit 54d282b took 389 s at tt on the same machine at the same time (dip
ratio 1.0084, two gate edges), against 366 s a run in the CI run of commit
949d46a (CPU note). The four runs of the new bench took 861 s in all,
against about 780 s for two runs of the old bench.

The trials on the way, all on the drawn core:

| Trial | Corner | vout_dip_ratio | Settling before the change | Seconds a run |
|---|---|---|---|---|
| Change at 51 periods, start from the last sample | tt | 1.0086 | 0.058% | 215 |
| | ss_cold | 1.0257 | 0.094% | 229 |
| | ss_hot | 1.0074 | 0.061% | 193 |
| | ff_hot | 1.0089 | 0.051% | 188 |
| Change at 51 periods, start from the window mean | tt | 1.0086 | 0.054% | 193 |
| | ss_cold | 1.0252 | 0.062% | 205 |
| | ss_hot | 1.0074 | 0.044% | 217 |
| | ff_hot | 1.0090 | 0.051% | 207 |
| Change at 56 periods, start from the last sample | ss_cold | 1.0258 | 0.056% | 211 |

Every trial gave two gate edges a period at both limits.

## Failures on the way

| Try | What was seen | Cause and fix |
|---|---|---|
| `.ic` on RFP and RFN alone, with the operating point | timestep too small at 61 ns, trouble at the bulk switch's native diode | The coil is a short at DC, so holding RFN at 3.2 V and RFP at 0 V drove about 1 A through it. Fixed by `uic`, which keeps the coil current at zero. |
| `uic` with `.ic` on RFP and RFN | VOUT still sagged to 2.6 V in the first periods | The tuning capacitor sits between TP and TN, which stayed at 0 V. Fixed by setting TP, TN and the coil nodes too. |
| tank charged to VOUT's start, change at 40 periods | the record starts at 50 ps, so 40 periods before the change did not fit | The first point of a `uic` run is not at 0. The change moved to 41 periods, then 51. |
| change at 41 periods, tank at the target peak | VOUT not settled before the change (0.21% against 0.1%) | Inner nodes start at 0 V under `uic`, and the comparators' bias takes about ten periods to settle. The change moved to 51 periods. |
| 42 periods after the change | VOUT not settled after it (0.1003%) | Slow mode lifts VOUT by about 1.3% over some 15 periods. The pass runs 50 periods after the change. |
| change at 51 periods on the drawn core | VOUT before the change at ss_cold within 0.094% of settled, against the 0.1% limit | The second pass started VOUT from the first pass's last sample, the ripple top (3.42 V against a mean of 3.20 V at tt), and the tank overshot by 0.5% at tt and 0.9% at ss_cold for some twenty periods. A charged pass now starts from the window mean (0.062%), and the change moved to 56 periods (0.019%). |

The first five rows are schematic runs at tt (`signoff sim
signoff/abarect.toml slow_change --corner tt --schematic --samples 0`), made
while the bench of commit 0896cc3 was built. That bench gave a dip ratio of
1.011 at tt and 1.017 at ss_cold on the schematic of the cells of commit
8f517ce, and 1.004, 1.012, 1.006 and 1.009 at tt, ss_cold, ss_hot and ff_hot
on the schematic of the fourth-stage circuit. The last row is the first
drawn-core trial in the table above.
