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

## Attempts in the fourth stage

The drawn core is to hold at most 120 fF of wiring a side on the toggling nets
and 50 fF on each switch gate, about 15 uA, so the schematic must come down to
about 92 uA at tt. We shrank the output stage and the driver into the turn-off
margin, and then the latch devices that had been sized to drive the larger
driver. The topology is unchanged.

| Attempt | Change | Control current at tt | VOUT ratio at ss_hot | Lateness at ss_hot | Reverse charge tt / ss_hot |
|---|---|---|---|---|---|
| 0 | circuit of commit 8f517ce | 107.55 uA | 0.8736 | 0.063 ns | 0.658% / 0.667% |
| 1 | output stage XMD4N 16 um, XMD4P 20 um; driver 6 um (XMD3N 3 um) | 94.36 uA | 0.8739 | 0.025 ns | 0.656% / 0.661% |
| 2 | output stage 12 and 12 um; driver 4 um (XMD3N 2 um) | 88.83 uA | 0.8728 | 0.061 ns | 0.649% / 0.685% |
| 3 | attempt 2 with smaller latch devices (table below) and the retuned slow unit | 84.90 uA | 0.8724 | -0.067 ns | 0.660% / 0.655% |
| 4 | attempt 3 with the output stage and driver of attempt 1 | 90.33 uA | 0.8731 | -0.056 ns | 0.665% / 0.665% |

Attempt 4 is the committed circuit. Attempts 2 and 3 failed the 1 MHz
fast-mode bench (note on gate pulses at 1 MHz in fast mode), and attempt 4
passes it. Every figure in the table comes from `signoff sim
signoff/abarect.toml fast --corner tt,ss_hot --schematic --samples 0`.
Attempts 1 and 2 set the driver and output stage widths through `--at` on a
deck with those widths as parameters.

The schematic carries no wiring, so its lateness at ss_hot sits well below the
0.53 ns of the earlier drawn core. Attempt 4 cost 0.0005 of VOUT ratio at
ss_hot on the schematic and raised PCE at tt from 83.9% to 84.6%. It leaves
about 1.7 uA under the 92 uA that the drawn core's budget allows.

At ff_hot and ss_cold only attempt 3 was run (same bench, `--corner
ff_hot,ss_cold`). It gave 98.6 uA and 76.9 uA, 0.885 and 0.889 of VOUT ratio,
0.67% and 0.66% of reverse charge, 83.8% and 85.4% PCE and two gate edges per
period.

| Device | Function | Before | After |
|---|---|---|---|
| XMD4N | output stage pull-down | 20 um, 2 fingers | 16 um, 2 fingers |
| XMD4P | output stage pull-up | 40 um, 4 fingers | 20 um, 2 fingers |
| XMD1N, XMD2N | driver turn-off stack (BB, ARM) | 12 um, 2 fingers | 6 um |
| XMD1P, XMD2P, XMD3P | driver pull-up stack (GX, ARM, BB) | 12 um, 2 fingers | 6 um |
| XMD3N | driver pull-down from GX | 6 um | 3 um |
| XMI3N, XMI3P | BB inverter | 6 um, 3 um | 4 um, 2 um |
| XMI4P | B inverter pull-up | 2 um | 1 um |
| XMA1P, XMA2P, XMA3P | ARMB pull-up stack | 2 um | 1 um |
| XMG6N, XMG7N | G reset stack (BB, ARM) | 3 um | 2 um |
| XMG4P, XMG5P, XMG6P, XMG7P | G pull-up stack | 3 um | 2 um |

Every length is 0.5 um. The retuned slow unit is described in the slow-unit
note.

## Hand-placed core

The hand-placed core (layout/rect_core.tcl, 156.4 um by 127.4 um with the
start-up devices) misses both wiring budgets. `signoff extract
signoff/rect_core.toml` gives, summed over the extracted capacitors that touch
each net, for the drawing of the earlier cells (commit 02b0365) and for the
drawing of the present ones (holds, clamps, keepers and the cuts above):

| Net | Wiring a side, earlier cells | Present cells |
|---|---|---|
| DOFF | 38.8 fF | 44.2 fF |
| DON | 32.1 fF | 38.2 fF |
| BB | 28.0 fF | 27.7 fF |
| DRV | 24.5 fF | 18.2 fF |
| GX | 23.9 fF | 25.1 fF |
| ARM | 23.8 fF | 25.2 fF |
| AB | 21.9 fF | 26.5 fF |
| ARMB | 20.6 fF | 23.4 fF |
| A | 20.5 fF | 22.8 fF |
| G | 16.1 fF | 17.3 fF |
| D2 | 14.6 fF | 11.8 fF |
| CL | 14.5 fF | 16.8 fF |
| AC | 14.2 fF | 15.0 fF |
| B | 11.7 fF | 19.1 fF |
| D1, G1 to G5, A1 to A3 | 38.0 fF | 46.1 fF |
| all toggling nets | 343 fF | 381 fF (budget 120 fF) |
| GATEP, GATEN | 62.3 fF each | 65.9 fF each (budget 50 fF) |

Cause: every terminal of a comparator device still rises on metal2 to a
metal3 track in the channel next to its row, and a net that meets two
channels adds a metal4 link. The cost goes with the number of terminals more
than with track length, so the new devices' terminals on DON, DOFF, B and AB
added 38 fF a side. Reordering the load chains cut about 40 um of DON and DOFF
track and saved only 1 fF, and a track pitch of 1.0 um in place of 0.7 um
raised the sum by 10 fF because the rows moved apart. Of each switch gate, the
37 fF that couples to RFP and VOUT lies in the pass stage, where MP's gate bars
run beside its terminal columns, so the comparator side holds about 25 fF.

| Attempt on the drawn core | Control current at tt |
|---|---|
| hand-placed drawing of the earlier cells (core_fast of `signoff run signoff/rect_core.toml`, commit 02b0365) | 136.4 uA |
| hand-placed drawing of the present cells (`signoff sim signoff/abarect.toml fast --corner tt --samples 0`) | 123.8 uA |

The cuts brought the drawn core from 139.5 uA to 123.8 uA, but the wiring of
381 fF a side and 66 fF on each gate costs about 40 uA at 3.3 V, against the 15 uA that
the budget allows. Meeting the row needs a drawing in which neighbouring
devices share diffusion and are joined on metal1 and poly, with the supplies
taken from the guard rings instead of from tracks. The row stays in
`signoff/pending` with its best figure.

## Status of the fourth stage

The cuts and the hand drawing did not land in the fourth stage. With the cuts
the hand drawing turned off 1.83 ns late at ss_hot (5.6% reverse charge) and
its VOUT ratio fell to 0.844 there, and without them it still missed the VOUT
ratio at ss_hot (note on the hand-placed core).

## Comparator drawn as standard cells

The core keeps the floorplan of the hand drawing (comparators beside their
switches, the pass stage between them, the bulk switches, SLOW input and
start-up signal under it) and draws each comparator the way the kit's standard
cells are drawn. The comparator is two parts placed one over the other:

- Sense part (46.5 by 45.9 um): the slow unit's reference and sense PMOS in one
  row of 0.42 um fingers over the fast leg's row of 1.25 um fingers, each row
  with a dummy at each end and both in one n-well on the switch well. The DON
  and DOFF drains line up across a 0.7 um gap and are joined there by li1
  straps. The loads, holds and clamps hang below on two li1 spines, and the
  squaring inverters form one row pair above. The long reference and load
  chains and the bias capacitors are at the bottom.
- Logic part (46.5 by 23.1 um): one row pair in signal-path order, closure
  sense and arm latch, gate latch, driver, with the output stage at the edge
  next to the switch. Each P/N pair shares a vertical poly gate, local nets run
  on li1 and on metal1 in a 2.4 um gap, and every stack node carries its
  keeper or pull-down.

The squared outputs cross from one part to the other on six metal1 tracks, and
the only metal above metal2 near a comparator is the supply and well spines
beside it. The parts were drawn and extracted alone before they were joined,
and the joined core was extracted before any simulation. Each side of
`signoff extract signoff/rect_core.toml` on the committed script, summed over
every extracted capacitor that touches a net:

| Net | Router drawing (22f1ddb) | Hand drawing (549017a) | Standard-cell drawing |
|---|---|---|---|
| DOFF | 19 fF | 44.2 fF | 10.75 fF |
| DON | 13 fF | 38.2 fF | 6.07 fF |
| BB | 35 fF | 27.7 fF | 7.97 fF |
| DRV | 23 fF | 18.2 fF | 6.40 fF |
| GX | 19 fF | 25.1 fF | 5.88 fF |
| ARM | 32 fF | 25.2 fF | 5.74 fF |
| AB | 18 fF | 26.5 fF | 8.63 fF |
| ARMB | 22 fF | 23.4 fF | 4.06 fF |
| A | 13 fF | 22.8 fF | 6.56 fF |
| G | 17 fF | 17.3 fF | 3.55 fF |
| D2 | 18 fF | 11.8 fF | 2.29 fF |
| CL | not listed | 16.8 fF | 1.30 fF |
| AC | 22 fF | 15.0 fF | 4.89 fF |
| B | not listed | 19.1 fF | 3.99 fF |
| D1, G1 to G5, A1 to A3 | not listed | 46.1 fF | 7.61 fF |
| all toggling nets | about 312 fF | 381 fF | 85.7 fF (budget 120 fF) |
| GATEP, GATEN | 78 to 86 fF | 65.9 fF | 53.3 fF (budget 55 fF) |

The native clamps on ARM and G of the start-up note, drawn later, raise ARM
to 8.51 fF and G to 7.32 fF, and the toggling nets to 92.7 fF a side.

The router drawing's figures are those of the design review of the drawn core,
which listed only its twelve largest nets. Of each switch gate, 42 fF lies in
the pass stage itself (the part extracted alone). DON and DOFF stay well under
their budgets of 15 and 18 fF, DOFF with its run to the two keepers.

| Attempt on the drawn core | Control current at tt |
|---|---|
| router drawing of the shipped cells (clean-clone run of 22f1ddb) | 139.5 uA |
| hand drawing of the fourth-stage cells (c1680c3) | 123.8 uA |
| standard-cell drawing of the present cells, unfolded extracted netlist (`signoff sim signoff/abarect.toml fast --corner tt,ss_hot --samples 0`) | 100.67 uA |
| the same, folded netlist, clean-clone sign-off run of commit a5cf141 | 100.66 uA |

The schematic of the present cells draws 91.0 uA at tt (`signoff sim
signoff/abarect.toml fast --corner tt,ss_cold,ss_hot,ff_hot --schematic
--samples 0` on commit a5cf141), so the drawing adds about 9.7 uA. At 45 uA per pF the 85.7 fF a side
and the 53.3 fF of each gate would cost 12.5 uA if every net swung fully once a
period. `control_current_fast` is met and is gone from `signoff/pending`.
