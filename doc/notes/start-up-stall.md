# Start-up stall at ff_hot on the drawn core

## Failure

With the benches on the folded netlist of the redrawn core (`make netlist`),
the fast start-up at ff_hot did not finish: VOUT reached 1.37 V at 1.0 us, fell
back and stayed at 1.18 V to the end of the run, and the post script reported
that start-up did not reach its final VOUT (`signoff run signoff/abarect.toml
--only faults` on a clean clone, whose clean-spec run simulates every bench).
The same bench on the unfolded extracted netlist (`signoff sim
signoff/abarect.toml startup_fast --corner ff_hot --samples 0` with
`extracted` pointed at build/extracted/rect_core.spice) dipped the same way,
from 1.24 V at 0.75 us to 1.19 V at 1.25 us, and only climbed out at 1.5 us.
On the schematic VOUT rose without a dip. Folding the fingers did not cause the
stall; it tipped a state that the drawn core already came close to.

## Cause

The waveforms of the stalled run, read cycle by cycle:

- START, which should fall once VDDC nears the terminal peaks, lingered near
  1.0 V. XMUS was still weakly on (CHARGE 2.0 V at the peaks against VDDC
  1.19 V), and XMUD, 0.42/20 um, pulled it down only slowly. On the schematic
  START fell from 2.2 V to ground within 0.2 us.
- At START 1.0 V the hold XMHD still pulls the driver's stack node D2 towards
  ground, while the driver PMOS sit in the switch well, which is at the
  terminal's 2.6 V peak: their threshold rises with the reverse body bias,
  and at VDDC 1.2 V they lose to the hold.
- So DRV rose only after the terminal had fallen, the switch closed 20 to 30 ns
  late, in the terminal's low half, and returned charge from VOUT. VOUT then
  fell, which kept START at 1.0 V: a stable state.

## Fix

XMUD shortened to 0.42/6 um, so that START falls cleanly once XMUS turns off.
In steady state START is at ground and XMUS is off, so it costs no current.
Two other trials on the drawn core at ff_hot (same command, netlist and
schematic patched alike) did not remove the dip:

| Trial | VOUT, mean over 0.25 us windows from 0.75 us | settle_us | forward_bias_v |
|---|---|---|---|
| as drawn (folded) | 1.24, 1.23, 1.15, 1.20, then 1.18 V to the end | none | 0.326 V |
| XMHD at L 2 | 1.23, 1.18, 1.18, 1.49 V | 3.72 us | 0.343 V |
| XMHD removed | 1.21, 1.17, 1.16, 1.44 V | 3.76 us | 0.328 V |
| XMUD at L 6 | 1.23, 1.49, 1.78, 2.03 V | 3.21 us | 0.337 V |

XMUD at L 6 was then drawn (DRC clean and an LVS match), extracted and folded,
and gave the same start-up at ff_hot (3.21 us, 0.337 V) and the fast bench at
tt and ss_hot unchanged: PCE 83.44%, VOUT ratio 0.8825 and 0.8674, control
current 100.66 uA at tt (`signoff sim signoff/abarect.toml fast --corner
tt,ss_hot --samples 0`).

Its cost is in the forward bias, which is in `signoff/pending`: on the drawn
core, before and after the change (same benches, all four corners):

| Bench | L 20: tt, ss_cold, ss_hot, ff_hot | L 6: tt, ss_cold, ss_hot, ff_hot |
|---|---|---|
| startup_fast, forward_bias_v | 0.395, 0.462, 0.365, stalled | 0.407, 0.468, 0.377, 0.337 V |
| startup_fast, settle_us | 3.91, 3.83, 4.17, none | 3.28, 3.32, 3.39, 3.21 us |
| startup_slow, forward_bias_v | 0.385, 0.442, 0.335, 0.482 | 0.385, 0.455, 0.338, 0.482 V |

The L 20 column comes from the folded netlist in the clean-spec run above; the
L 6 column from the folded netlist with XMUD patched (and the schematic alike),
and at ff_hot in fast mode from the drawn and extracted change. Every figure stays below those of the
core of commit 54d282b (0.579 V and 0.525 V). The clean-clone sign-off run
named in the README gives the figures of the committed drawing.
