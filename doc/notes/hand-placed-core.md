# Hand-placed core and the fourth-stage circuit

We redrew the core by hand and changed the comparator for start-up and control
current. Neither landed: the drawn core that carried both missed
`vout_ratio_fast` at ss_hot, a row that the drawing of commit 54d282b meets.
The core circuit and its drawing are therefore those of commit 54d282b again
(commit 0896cc3). The work stays in the history, and this note gives what it
showed.

## What was built

- layout/rect_core.tcl of commit 549017a: one comparator cell with its fast
  leg, placed beside MP1 and again, mirrored, beside MP2, with every device at
  an explicit position. DRC clean with an LVS match, 156.4 um by 130.5 um
  (`rect_core.area_um2` 20,410 against 40,701), 941 lines.
- The comparator of the same commit: the slow unit as 2 and 7 fingers of
  0.42 um with wider loads (slow-unit load note), the start-up signal START with
  its holds (start-up note), NMOS stack keepers, and a fast-leg DOFF load of
  1.68/4.5 um for a Voff near 95 mV.
- The control-current cuts (output stage 16 and 20 um, driver 6 um, smaller
  latch devices) were drawn and then taken back, see below.

## Drawn-core runs

Each row is `signoff sim signoff/abarect.toml fast --corner tt,ss_hot,ff_hot
--samples 0` on the drawing of the commit named.

| Drawing | Control current, tt | VOUT ratio, ss_hot | Reverse charge, ss_hot / ff_hot | Lateness, ss_hot |
|---|---|---|---|---|
| router drawing, commit 22f1ddb (README run) | 139.5 uA | 0.855 | 0.892% at most over the corners | 0.53 ns |
| hand drawing with the cuts (c1680c3) | 123.8 uA | 0.844 | 5.63% / 4.00% | 1.83 ns |
| cuts taken back | 143.3 uA | 0.845 | 3.65% / 2.56% | 1.46 ns |
| DOFF load 1.68/4.5, sense clamps removed (549017a) | 143.3 uA | 0.8485 | 0.86% / 1.00% | 0.50 ns |

The last drawing meets every fast row but `vout_ratio_fast` at ss_hot (0.8485
against 0.85) and still misses the control current. Its comparator deck
gives Von -59.3 mV and Voff 48.7 mV at tt, against -19.6 mV and 96.2 mV on its
schematic, so the drawing moves both thresholds by about 40 mV. We did not find
the cause in the time we had.

## Cause

The hand drawing still raises every terminal on metal2 to a metal3 track in a
channel beside its row. It carries 381 fF of wiring a side on the toggling nets
against 120 fF budgeted (per-net table in the control-current note), and DON
and DOFF carry 38 and 44 fF against 13 and 19 fF in the router drawing. The
sense nodes are charged by a few tens of uA, so the extra wiring adds about a
nanosecond to each comparator decision. Turn-off was recovered with a higher
Voff, but turn-on was not, and the VOUT ratio at ss_hot fell below its row.

## What it needs

- Sense nodes joined on metal1 and poly within the sense row, with the loads
  beside them, so that DON and DOFF stay under 20 fF.
- Shared diffusion between neighbouring logic devices and supplies from the
  guard rings, to bring the toggling nets under 120 fF a side.
- The start-up holds and the control-current cuts then drawn again, and the
  ss_hot rows checked before the drawing is kept.

## The redrawn comparator

The floorplan, pass stage and placement of this drawing are kept, and the
comparator is drawn again in row pairs as standard cells are drawn, with the
bulk switches, SLOW input and start-up signal redrawn in the same style
(control-current note). MN1 and MN2 grow to 250 um as 12 fingers. The core
measures 163.0 um by 77.0 um (`rect_core.area_um2` 12,556 against 25,000),
DRC clean with an LVS match in the clean-clone sign-off run named in the
README.

`layout/rect_core.tcl` is 817 lines, over the 700 or so that the plan allows.
It was first 1,211 lines as drafted part by part, and was shortened with the
drawing unchanged (a KLayout XOR of the two GDS files, every layer and label,
found no difference). What remains is one table entry or one wire a line for
about 220 devices; we did not find a further cut that keeps every wire readable.

Faults met while drawing it:

- KLayout's deck found two HV markers 0.22 um apart corner to corner (hvi.2a,
  0.7 um), between the sense n-well and the marker of the fast leg's DOFF load
  below it. Magic's own rules passed. The n-well now steps in below the fast
  row and its well tap is shorter, which leaves 0.82 um.
- The first joins of the parts put via1 on metal1 lines 0.2 and 0.3 um wide
  (via.5a, 144 places). Every join via now has 0.36 um pads.
- The pass stage's gate points kept a stack to metal4 that no wire used after
  GATE moved to metal2 (met4.4a, minimum area). They are now via1 with a
  metal2 pad.
- In the parts' own checks, netgen kept the full dummy fingers as extra
  devices, so they were first drawn as poly only. signoff's LVS drops shorted
  dummies, and the core has full dummy fingers tied to the switch well.
