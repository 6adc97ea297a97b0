# VOUT ratio at ss_hot

`vout_ratio_fast` (at least 0.85) was met at ss_hot by 0.0004 in the stage-2
sign-off run. When the calibration changed so that the measured run is the
calibration's last pass (calibration note), the terminal peak of the fast bench
landed at 3.6025 V instead of 3.6207 V, and the same circuit gave 0.84982 at
ss_hot (`signoff sim signoff/abarect.toml fast --corner ss_hot --samples 0`).

Cause: the old measured run started from a shorter calibration pass and ended
0.57% above the target peak, and VOUT over the peak rises a little with the
peak. The circuit itself sat just under the limit at 3.6 V.

VOUT sits below the terminal peak by the terminal's rise during the turn-on
delay, because the peak is reached where the switch closes (about 0.12 V/ns at
ss_hot). On the drawn core at ss_hot the turn-on path took 2.65 ns from the
terminal crossing VDDC to AB, and 1.45 ns more through A, GX and DRV to the
switch gate (comparator deck with the chain nodes written out).

Fix: the AB inverter's pull-down went from 2 to 4 um and its pull-up from 1 to
0.6 um, so AB trips lower on the rising DON.

| Figure, drawn core | Before | After |
|---|---|---|
| comparator ton_ns, ss_hot | 4.16 | 3.93 |
| comparator von_mv, ss_hot | -9.2 | -19.1 |
| fast vout_ratio, ss_hot | 0.84982 | 0.85472 |
| fast pce_pct, ss_hot | 80.26 | 80.44 |
| fast control_current_ua, tt | 137.1 | 139.5 |

Von moves further below Voff, which V8 asks for. The slower AB rise lies on the
reset path, and the fast bench's lateness at ss_hot fell from 0.64 to 0.53 ns.

## Smaller output stage

The fourth-stage output stage (XMD4N at 16 um and XMD4P at 20 um, driver at
6 um, control-current note) moved the schematic's VOUT ratio at ss_hot from
0.8736 to 0.8731 (`signoff sim signoff/abarect.toml fast --corner ss_hot
--schematic --samples 0`). A 12 um output stage with a 4 um driver gave 0.8728.
On the hand drawing the same sizes gave 0.844 at ss_hot, and the hand drawing
with the earlier sizes 0.845 to 0.8485, so neither landed (note on the
hand-placed core). The drawing of commit 54d282b keeps 0.855.

## Redrawn core

The redrawn core keeps its sense nodes small (DON 6.1 fF and DOFF 10.8 fF,
control-current note), so its turn-on follows the schematic's. Two changes
bought margin on the schematic at ss_hot (`signoff sim signoff/abarect.toml
fast --corner ss_hot --schematic --samples 0`):

| Change | VOUT ratio, ss_hot |
|---|---|
| MN1 and MN2 at 200 um, DON load 2.0/12 | 0.8661 |
| MN1 and MN2 at 250 um | 0.8680 |
| fast leg's DON load 1.45/12 (Von -38.5 mV at tt) | 0.8733 |

The first row is the present cells with MN set back to 200 um through `--at`,
and the DON load's effect is in the comparator-threshold note. On the drawn
core the ratio at ss_hot was 0.8664 on the unfolded extracted netlist (`signoff sim signoff/abarect.toml fast
--corner tt,ss_hot --samples 0`) and 0.8674 in the clean-clone sign-off run
of commit a5cf141 on the folded extracted netlist, above the 0.86 that the
plan keeps. The mismatch samples at tt give 0.8760 at worst.
