# The SLOW-change bench

The SLOW-change rows run at tt and ss_cold. To run them at all four corners
for the cost of the two runs of today, we built a shorter bench. It did not
land, because its runs on the drawn core could not be finished within this
stage's CI time, so the bench of commit 54d282b stays.

- Every calibration pass after the first ran 51 periods in fast mode, raised
  SLOW at the end of its level window and ran 50 periods more in slow mode.
  The last pass was the measured run, as in the other calibrated benches.
- Each pass started with the tank charged and skipped the operating point
  (`uic`). At t = 0 the EMF's phase puts RFN at its peak with no coil current,
  so the deck set the tuning capacitor to the target peak with RFN high, and
  VOUT, VDDC, the switch gates and wells to their warm values.
- The first pass ran 25 periods in fast mode only and gave the amplitude a
  first correction.

A pass held 101 periods where the bench holds up to 270 (two or three
calibration passes of 40 and a measured run of 150). At tt the schematic run
took 5.6 minutes against 8.75 minutes for the bench of commit 54d282b on the
same loaded machine. The bench is in the history at commit 0896cc3.

## Failures on the way

| Try | What we saw | Cause and fix |
|---|---|---|
| `.ic` on RFP and RFN alone, with the operating point | timestep too small at 61 ns, trouble at the bulk switch's native diode | The coil is a short at DC, so holding RFN at 3.2 V and RFP at 0 V drove about 1 A through it. Fixed by `uic`, which keeps the coil current at zero. |
| `uic` with `.ic` on RFP and RFN | VOUT still sagged to 2.6 V in the first periods | The tuning capacitor sits between TP and TN, which stayed at 0 V. Fixed by setting TP, TN and the coil nodes too. |
| tank charged to VOUT's start, change at 40 periods | the record starts at 50 ps, so 40 periods before the change did not fit | The first point of a `uic` run is not at 0. The change moved to 41 periods, then 51. |
| change at 41 periods, tank at the target peak | VOUT not settled before the change (0.21% against 0.1%) | Inner nodes start at 0 V under `uic`, and the comparators' bias takes about ten periods to settle. The change moved to 51 periods. |
| 42 periods after the change | VOUT not settled after it (0.1003%) | Slow mode lifts VOUT by about 1.3% over some 15 periods. The pass runs 50 periods after the change. |

These are schematic runs at tt (`signoff sim signoff/abarect.toml slow_change
--corner tt --schematic --samples 0`). The bench as built then gave a dip ratio
of 1.011 at tt and 1.017 at ss_cold with two gate edges a period at both, on
the cells of commit 8f517ce, and 1.004, 1.012, 1.006 and 1.009 at tt, ss_cold,
ss_hot and ff_hot on the schematic of the fourth-stage circuit. On the drawn
core of commit 54d282b the four corners were started beside the CI run of
commit 0896cc3 and had finished only their first pass when we stopped them.
