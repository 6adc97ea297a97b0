# Control current on the drawn core

`control_current_fast` (at most 120 uA at tt) is met on the schematic and
missed on the extracted core.

| Attempt | Change | Control current at tt |
|---|---|---|
| schematic, first fast turn-off | sense legs at four times the current, two-stage driver path | 127 uA |
| schematic, built circuit | fast legs' reference at a quarter of the sense density, 40 x 20 um output stage, 0.6 pF NA bypass, keepers on the stack nodes | 106 uA |
| extracted, first drawing | comparator logic on one metal3 track per net in channels above each row | 149 uA |
| extracted, compacted drawing | logic of each comparator packed in netlist order, shared track heights, one flat cell | 138 uA |
| extracted, hand-placed drawing | one comparator cell placed twice beside its switch, rows in signal-path order | not run |

The schematic runs are `signoff sim signoff/abarect.toml fast --corner tt
--schematic`, the extracted ones the same bench on the drawn core (commit
b3c7d6c for the compacted drawing).

Cause: every comparator net that toggles once per carrier period costs its
capacitance times VDDC times 13.56 MHz. The extracted netlist of the first
drawing held about 400 fF of wiring on the toggling nets of each side (BB 46 fF,
GX 39 fF, G 37 fF, AB 35 fF, ARM 34 fF, A 28 fF and the switch gate's 87 fF), so
about 35 uA more than the schematic. The compacted drawing cut the logic and
sense nets from 487 fF to 333 fF a side.

What is left needs about 150 fF less toggling capacitance a side. The next
steps are a two-dimensional placement of each comparator's logic with local
metal1 and poly wiring, fewer toggling nodes in the arm latch, and a smaller
output stage now that turn-off has margin (0.6 ns of lateness at ss_hot against
the 1.34 ns that 3% allows). The row stays in `signoff/pending` with its best
figure, 138 uA.

The stronger AB inverter that the VOUT ratio at ss_hot needed (note on the VOUT
ratio margin) adds 1.5 uA, so the drawn core now draws 139.5 uA at tt
(the extracted run that the README's results name).

## Hand-placed core

The hand-placed core (layout/rect_core.tcl, 156.4 um by 120.1 um) still
misses both wiring budgets. `signoff extract signoff/rect_core.toml` gives,
summed over the extracted capacitors that touch each net:

| Net | Wiring a side |
|---|---|
| DOFF | 38.8 fF |
| DON | 32.1 fF |
| BB | 28.0 fF |
| DRV | 24.5 fF |
| GX | 23.9 fF |
| ARM | 23.8 fF |
| AB | 21.9 fF |
| ARMB | 20.6 fF |
| A | 20.5 fF |
| G | 16.1 fF |
| D2 | 14.6 fF |
| CL | 14.5 fF |
| AC | 14.2 fF |
| B | 11.7 fF |
| D1, G1 to G5, A1 to A3 | 38.0 fF |
| all toggling nets | 343 fF (budget 120 fF) |
| GATEP, GATEN | 62.3 fF each (budget 50 fF) |

Cause: every terminal of a comparator device still rises on metal2 to a
metal3 track in the channel next to its row, and a net that meets two
channels adds a metal4 link. The cost goes with the number of terminals more
than with track length. Reordering the load chains cut about 40 um of DON
and DOFF track and saved only 1 fF, and a track pitch of 1.0 um in place of
0.7 um raised the sum by 10 fF because the rows moved apart. Of each switch
gate, the 37 fF that couples to RFP and VOUT lies in the pass stage, where
MP's gate bars run beside its terminal columns, so the comparator side holds
about 25 fF.

The core's own bench (`signoff run signoff/rect_core.toml` of commit
02b0365, core_fast at tt, VDDC tied to VOUT) draws 136.4 uA of control
current on this drawing, and the fast bench of the whole rectifier was not
rerun on it.

The next step is a drawing in which neighbouring devices share diffusion and
are joined on metal1 and poly, with the supplies taken from the guard rings
instead of from tracks, and a smaller driver and output stage. The row stays
in `signoff/pending`.
