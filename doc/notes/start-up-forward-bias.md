# Junction forward bias at start-up

`forward_bias_fast` (at most 0.3 V) is not met. The first start-up run at tt
gave 0.79 V. The largest excursions, in order:

| Junction | Excess | When |
|---|---|---|
| driver stage 2 output D2 over its n-well at VDDC | 0.79 V | 0.18 us |
| substrate over the AOI stack node G3 | 0.46 V | 3.3 us |
| AOI stack node G5 over VDDC | 0.45 V | 10 us, in steady state |
| substrate over the fast leg's reference node | 0.41 V | 0.24 us |
| substrate over a switch gate | 0.40 V | 0.3 us |
| sense output over the switch well | 0.38 V | 1.3 us |

Fix so far: the second driver stage's PMOS moved into the switch well, because
the switch gate drags D2 above VDDC through the output stage. The stack nodes
of the gate latch float between edges and are pushed past the rails by gate
coupling; they need reordering or keepers. The early excursions below ground
come from the terminals coupling into nodes that nothing holds while VDDC is
below a threshold.

## Attempts on the second circuit

The comparator logic was redesigned for turn-off speed and arming (see the
turn-off lateness note), which removed the old AOI stack nodes G3 and G5 from
the list. Each attempt below is `signoff sim signoff/abarect.toml startup_fast
--corner ss_cold` on the schematic, with its three worst junctions from the
post log.

| Attempt | Change | forward_bias_v | Worst three |
|---|---|---|---|
| 0 | new logic, logic PMOS in the VDDC well | 0.643 V | GX over VDDC (0.64 V at 0.18 us), the other GX, BB over VDDC |
| 1 | every comparator PMOS in the switch well | 0.640 V | substrate over the fast leg's NA (0.64 V at 0.35 us), both legs, CL |
| 2 | only the PMOS that drive GX and BB in the switch well, bypass XMCA with its body on VDDC | 0.579 V | DOFFN over its well (0.58 V at 0.92 us), DONP over its well, substrate over GATEP (0.56 V at 0.20 us) |
| 3 | attempt 2 with a native diode from each sense output to VDDC | 0.634 V | substrate over GATEN (0.63 V at 0.31 us), GATEP, D1 |

Attempt 2 is the one built. In attempt 1 the MOS bypass had its body on the
switch well, which swings with the terminal at start-up, and its depletion
capacitance dragged NA 0.64 V below ground. Attempt 3 held the sense outputs,
but the switch gates then went further below ground, so it was not kept.

What is left is the first microsecond, while VDDC is below a threshold and
nothing drives the switch gate or the sense outputs. The terminal swings about
3.6 V through the 400 um switch's gate capacitance and through the sense
devices' drain junctions. A fix needs a driver that holds the gate from VOUT
without VDDC, such as a native pull-up from the well, and we have not found one
that leaves steady state untouched. `forward_bias_fast` and `forward_bias_slow`
stay in `signoff/pending` with the best figures.

On the drawn core the clean-clone run of commit d111df9 gave 0.564 V (fast) and
0.509 V (slow) at ss_cold. After the faster AB inverter (VOUT ratio note) the
clean-clone run of commit 22f1ddb gives 0.579 V and 0.525 V. The same three
junctions lead the fast list in both runs: DONN over WELLN and DONP over WELLP
near 1.3 us, and the substrate over GATEN at 0.24 us (0.564 V in both).
