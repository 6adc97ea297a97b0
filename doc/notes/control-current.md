# Control current on the drawn core

`control_current_fast` (at most 120 uA at tt) is met on the schematic and
missed on the extracted core.

| Attempt | Change | Control current at tt |
|---|---|---|
| schematic, first fast turn-off | sense legs at four times the current, two-stage driver path | 127 uA |
| schematic, built circuit | fast legs' reference at a quarter of the sense density, 40 x 20 um output stage, 0.6 pF NA bypass, keepers on the stack nodes | 106 uA |
| extracted, first drawing | comparator logic on one metal3 track per net in channels above each row | 149 uA |
| extracted, compacted drawing | logic of each comparator packed in netlist order, shared track heights, one flat cell | 138 uA |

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
