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

## Attempts in the fourth stage

The start-up holds are built around one start-up signal, START, which is high
from the first carrier cycles and is released once VDDC can run the
comparators. The terminal peaks charge CHARGE through two native diodes
(XMUP, XMUN in speed_bank), and XMUS passes CHARGE to START while VDDC is more
than a PMOS threshold below CHARGE. XMUD, a long NMOS gated by VDDC, pulls
START down. In steady state CHARGE holds the terminal peak minus a native
threshold, which is below VDDC, so XMUS is off and the generator draws no
current. XMUS sits in its own n-well on CHARGE, because a drain in a switch
well would be left above the well when the terminal falls.

While START is high, each gate comparator holds its sense outputs at ground
(XMHA, XMHB), its switch gate at VDDC (XMHG) and its driver node D2 at ground
(XMHD). The switch then conducts as a diode, as it did before the comparators
were powered.

| Device | Cell | Drain | Gate | Source | Body | W/L (um) |
|---|---|---|---|---|---|---|
| XMUP | speed_bank | RFP | RFP | CHARGE | GND | 0.42/2, native |
| XMUN | speed_bank | RFN | RFN | CHARGE | GND | 0.42/2, native |
| XMUS | speed_bank | START | VDDC | CHARGE | CHARGE | 0.42/0.5, PMOS |
| XMUD | speed_bank | START | VDDC | GND | GND | 0.42/6 (0.42/20 until the stall of the start-up-stall note) |
| XMHA | gate_comparator | DON | START | GND | GND | 0.42/1 |
| XMHB | gate_comparator | DOFF | START | GND | GND | 0.42/1 |
| XMHG | gate_comparator | VDDC | START | GATE | GND | 6/0.5 |
| XMHD | gate_comparator | D2 | START | GND | GND | 0.42/0.5 |

START is a new port of speed_bank and gate_comparator, and a new net of
rect_core. CHARGE is internal to speed_bank.

### Attempts

Every row below is `signoff sim signoff/abarect.toml startup_fast --corner
ss_cold --samples 0 --schematic`, with the worst three junctions from its post
log. The schematic runs use a junction list written without `--drawn`, so that
the names match the hierarchical schematic nets.

| Attempt | Change | forward_bias_v | handover_v | Worst three |
|---|---|---|---|---|
| 0 | commit 8f517ce as it stands | 0.609 V | 0.432 V | DONP over WELLP (0.61 V at 0.95 us), DOFFN over WELLN (0.60 V at 0.91 us), substrate over GATEN (0.59 V at 0.39 us) |
| 1 | START with XMUD at 0.42/8, holds on DON, DOFF and GATE | 0.600 V | 1.258 V | DONN over WELLN (0.60 V at 0.99 us), substrate over D2 of the P side (0.58 V at 0.86 us) and of the N side (0.52 V at 0.89 us) |
| 2 | XMUD at 0.42/20 | 0.604 V | 1.352 V | substrate over D2 of the P side (0.60 V at 0.86 us), over D1 of the N side (0.51 V at 1.84 us), over D2 of the N side (0.50 V at 0.89 us) |
| 3 | attempt 2 with the hold on D2 (XMHD) | 0.502 V | 1.389 V | substrate over D1 of the P side (0.50 V at 1.95 us) and of the N side (0.50 V at 1.91 us), substrate over G3 of the P side (0.47 V at 1.95 us) |

Attempt 0 reads its handover from the gate's coupled excursion below ground.
From attempt 1 on it is the real handover, where the driver first pulls a gate
1 V below VOUT.

In attempt 1 START was released near 1.26 V of VDDC at ss_cold. The sense
loads are still too weak there to bring DON down within a half cycle, so DON
was left a threshold above NA as before. Attempt 2 releases START (below 0.8 V) near 1.39 V.

Holding the gate at VDDC makes the driver's D2 float at 1.1 to 1.2 V of VDDC,
where the driver PMOS is barely on and the falling well pulls D2 below ground
through its drain junction (0.60 V in attempt 2, 0.41 V in attempt 0).
Attempt 3 holds D2 at ground while START is high, which agrees with the idle
driver's state.

What attempt 3 leaves, at ss_cold on the schematic:

| Junction | Excess | VDDC | Attempt 0 |
|---|---|---|---|
| substrate over the driver stack node D1 | 0.50 V | 2.1 V, then 0.46 V in every cycle | 0.49 V |
| substrate over the latch stack node G3 | 0.47 V | 2.1 V, then 0.46 V in every cycle | 0.47 V |
| terminal over its own well | 0.41 V | 0 V, first cycle | 0.41 V |
| terminal over its own well | 0.38 V | 1.2 to 1.7 V | 0.39 V |
| sense output over its well | 0.38 V | 1.8 V | 0.38 V |
| substrate over a switch gate | 0.05 V | 1.8 V | 0.59 V |

The first two are stack nodes of the driver and the gate latch, pulled below
ground after the handover in every cycle, and belong with the driver and latch
sizing. The well junctions come from the well lagging its terminal, in the
first cycle before the bulk switch's native start-up path has lifted the
well, and by about
0.25 V while VOUT is below 2 V, because the bulk switch's gate drive is then
only about a PMOS threshold. The sense output follows the terminal and is left
above the well when the switch closes and the terminal drops. START cannot
cover this, because it must be released before the handover.

At ff_hot (`startup_fast --corner ff_hot --schematic`, attempt 3) the run
gives 0.382 V, handover_v 1.273 V and settle_us 3.10 us. Its worst three are
the arm latch stack node A1 of either side (0.38 V at 7.4 us and 8.6 us, in
steady state) and D1 of the N side (0.38 V at 1.62 us). The sense outputs
reach 0.25 V over their well and the switch gates 0.04 V below ground.

START itself stays between -0.15 V and CHARGE + 0.1 V over the whole run. It
dips below ground in steady state because the switch gate couples into it
through XMHG.

### Slow mode

Each row is `signoff sim signoff/abarect.toml startup_slow --corner ss_cold
--samples 0 --schematic`.

| Attempt | forward_bias_v | handover_v | settle_us | Worst three |
|---|---|---|---|---|
| 0 | 0.571 V | 0.903 V | 6.522 us | substrate over GATEP (0.57 V at 2.87 us), DONP over WELLP (0.57 V at 4.80 us), DOFFP over WELLP (0.55 V at 3.83 us) |
| 2 | 0.510 V | 1.465 V | 6.495 us | DONN over WELLN (0.51 V at 4.37 us), substrate over A1 of the P side (0.45 V at 12.6 us) and of the N side (0.45 V at 15.1 us) |
| 3 | 0.512 V | 1.453 V | 6.497 us | DONN over WELLN (0.51 V at 4.41 us), substrate over G3 of the P side (0.48 V at 4.40 us), over A1 of the P side (0.45 V at 11.6 us) |

The handover of attempt 0 is again read from a coupled gate excursion. The
switch gates are held in slow mode too (substrate over GATEN 0.02 V in
attempt 2). DONN is left above its well after START is released, at 1.5 to
1.6 V of VDDC. In slow mode only the slow unit's load, gated by VDDC, pulls
DON down, and at ss_cold it cannot do so within a half cycle until VDDC is
well above 1.6 V. START cannot be held longer, because the slow-mode handover
is already 1.45 V. A stronger slow-unit load at low VDDC would close this.

### Steady-state cost

| Figure | Bench, corner | Before (attempt 0) | After | After run |
|---|---|---|---|---|
| control_current_ua | fast, tt, schematic | 107.55 uA | 107.89 uA | attempts 2 and 3 |
| control_current_ua | fast, ff_hot, schematic | 123.71 uA | 124.01 uA | attempt 2 |
| vout_ratio | fast, ss_hot, schematic | 0.87362 | 0.87358 | attempt 2 |
| von_mv | comparator, tt, schematic | -21.386 mV | -21.323 mV | attempt 2 |
| voff_mv | comparator, tt, schematic | 74.248 mV | 74.248 mV | attempt 2 |
| von_mv | comparator_slow, tt, schematic | -42.492 mV | -42.429 mV | attempt 2 |
| voff_mv | comparator_slow, tt, schematic | 35.649 mV | 35.489 mV | attempt 2 |
| settle_us | startup_fast, ss_cold, schematic | 3.245 us | 3.430 us | attempt 3 |

START sits at ground in steady state, so the added 0.3 uA of control current
is most likely the charge of the new junctions on switching nodes, mostly
XMHG's source on GATE. The comparator and ff_hot and ss_hot fast runs were made
before XMHD was added. XMHD is off in steady state and adds 0.12 um2 of drain
to D2.

Not run: the start-up benches at tt and ss_hot, startup_slow at ff_hot, and
every bench on the drawn core, because the layout does not yet
contain the new devices.


### Attempts on the merged schematic

These runs take the control-current cuts and the holds above together, in a
copy of the tree with the same schematic junction list. Each is `signoff sim
signoff/abarect.toml startup_fast startup_slow --corner ss_cold --samples 0
--schematic`, with `fast`, `comparator` and `comparator_slow` at tt beside it.

| Attempt | Change | Fast | Slow | Worst three, fast / slow |
|---|---|---|---|---|
| 4 | native diodes from DON and DOFF to VDDC (XMCN, XMCF, 0.42/4), XMB3 16 um, NMOS keepers on D1, G3, A1 and G1 gated by the complement of the lower device | 0.371 V | 0.301 V | not valid: see below |
| 5 | attempt 4 with a START hold on G2 (XMHL) | not run | not run | the comparator deck gave Voff -2.5 mV and 128 uA of control current |
| 6 | attempt 5 without the keepers | 0.490 V | 0.584 V | G3 (0.49 V at 6.7 us), D1 / A1 of both sides (0.58 V at 17.5 us and 31.0 us), D1 |
| 7 | PMOS keepers from VDDC on the same nodes, gated like the lower device | not kept | not kept | 305 uA of control current |
| 8 | NMOS keepers to ground gated by the complement of the upper device (built) | 0.448 V | 0.363 V | D1 (0.45 V at 1.28 us), G3, D1 of the N side / D1 (0.36 V at 4.38 us), G of the N side (0.35 V at 4.89 us), G3 |

- The keepers of attempts 4 and 5 tie the stack node to ground while the lower
  device is off, which turns the stack into the upper device alone. The arm
  latch then armed on CL only, so those runs measured a different circuit.
- The PMOS keepers of attempt 7 hold the node at VDDC while the lower device
  is off. The NMOS is symmetric, so the upper device then conducts from VDDC
  into a low output, and the static current rose to 305 uA.
- Attempt 8 grounds each node only while its upper device is off, where the
  stack cannot conduct anyway. It removes A1 from the list. The stack nodes
  were pulled below ground by the channel charge of the lower device as that
  one turns off, with the upper device already off.

With attempt 8 the fast bench at tt gives 91.05 uA of control current, against
90.33 uA for the control-current cuts alone. The holds, clamps and keepers
together therefore cost 0.72 uA at tt, over the 0.5 uA that the plan allows a
start-up fix. Most of it is likely the junctions that they add to toggling
nets (XMHG's 6 um source on the switch gate, the keepers' gates on B, AB and
the gate). Von and Voff stay within 0.5 mV of the cuts alone in both modes
(fast -17.9 and 69.0 mV, slow -35.9 and 66.2 mV at tt). The comparator decks
were run at tt only.

What stays, at ss_cold on the schematic: D1 and G3 at 0.45 V while VDDC is
near 1 V in fast mode, where the keepers' gates are still weak, and the same
nodes and G at 0.35 to 0.36 V in slow mode. `forward_bias_fast` and
`forward_bias_slow` stay in `signoff/pending` with these best figures.

### Status of the fourth stage

The holds, the keepers and the wider well diode did not land in the fourth
stage, because the hand drawing that carried them missed `vout_ratio_fast` at
ss_hot (note on the hand-placed core). On that drawing at ss_cold (commit
c1680c3, `signoff sim signoff/abarect.toml startup_fast startup_slow --corner
ss_cold --samples 0`) they gave 0.499 V in fast mode and 0.418 V in slow mode,
with handover at 1.56 V and 1.68 V, above the 1.5 V that the plan allows.

## Holds on the redrawn core

The start-up signal, its holds, the sense clamps and the stack keepers of
commit c1680c3 are built again with two changes, and the core is drawn with
them (control-current note).

- The keepers under the BB stacks (XMKD1 on D1, XMKG3 on G3) take DOFF as
  their gate instead of B. DOFF rises about one inverter delay before BB
  falls, while B was still near 0.7 V when BB reached ground, so the upper
  device turned off into a floating node.
- A native diode XMUC (0.42/2, drain and gate on START, source on CHARGE) lets
  START fall with CHARGE. At ff_hot the charge diodes XMUP and XMUN conduct
  backwards at zero bias, so CHARGE follows the terminal down to about 0.3 V
  while START, held by the gates of XMHG, stayed near 0.9 V. XMUS's drain was
  then 0.61 V forward of its own well (CHARGE). In steady state XMUC sits with
  its gate at its source (START at ground) and passes the native leakage from
  CHARGE, which the terminals supply, into XMUD.

The slow start-up at ff_hot on the schematic, before and after XMUC
(`signoff sim signoff/abarect.toml startup_slow --corner ff_hot --samples 0
--schematic`, junction list written without `--drawn`):

| Run | forward_bias_v | Worst junction |
|---|---|---|
| without XMUC | 0.606 V | START over CHARGE at 2.73 us |
| with XMUC | 0.491 V | VOUT over WELLP at 1.97 us |

Both start-up benches at every corner, on the schematic (same command with
`--corner tt,ss_cold,ss_hot,ff_hot`, before XMUD was shortened) and on the
drawn core (the clean-clone sign-off run of commit a5cf141, with XMUD at
0.42/6, start-up-stall note):

| Bench, corner | Schematic: forward_bias_v, handover_v | Drawn core: forward_bias_v, handover_v | Worst three on the drawn core |
|---|---|---|---|
| startup_fast, tt | 0.309 V, 1.44 V | 0.407 V, 1.30 V | RFP over WELLP 0.407 V at 1.21 us, RFN over WELLN 0.401 V at 1.25 us, DONP over WELLP 0.375 V at 1.44 us |
| startup_fast, ss_cold | 0.356 V, 1.44 V | 0.468 V, 1.34 V | RFN over WELLN 0.468 V at 1.32 us, RFP over WELLP 0.468 V at 1.21 us, DONP over WELLP 0.428 V at 1.51 us |
| startup_fast, ss_hot | 0.297 V, 1.35 V | 0.376 V, 1.35 V | RFN over WELLN 0.376 V at 1.25 us, RFP over WELLP 0.375 V at 1.28 us, ARM of the N side over VOUT 0.345 V at 0.14 us |
| startup_fast, ff_hot | 0.269 V, 1.31 V | 0.337 V, 1.23 V | RFP over WELLP 0.337 V at 0.99 us, RFN over WELLN 0.334 V at 1.03 us, DONP over WELLP 0.319 V at 1.36 us |
| startup_slow, tt | 0.329 V, 1.07 V | 0.384 V, 1.32 V | RFN over WELLN 0.385 V at 57.1 us, RFP over WELLP 0.384 V at 54.6 us, DONN over WELLN 0.377 V at 3.89 us |
| startup_slow, ss_cold | 0.311 V, 1.52 V | 0.455 V, 1.41 V | RFN over WELLN 0.455 V at 4.91 us, RFP over WELLP 0.397 V at 4.35 us, DONN over WELLN 0.356 V at 5.00 us |
| startup_slow, ss_hot | 0.264 V, 1.31 V | 0.337 V, 1.12 V | RFP over WELLP 0.338 V at 4.43 us, RFN over WELLN 0.302 V at 3.88 us, DONN over WELLN 0.284 V at 3.89 us |
| startup_slow, ff_hot | 0.491 V, 1.26 V | 0.482 V, 1.16 V | VOUT over WELLP 0.482 V at 1.98 us, GATEP over WELLP 0.465 V at 1.99 us, VOUT over WELLN 0.420 V at 1.58 us |

The shipped core of commit 54d282b gave 0.579 V (fast) and 0.525 V (slow) at
its worst corner, ss_cold. Every corner of the redrawn core is below both, so
the holds are kept. The handover stays at or below 1.5 V on the drawn core
(1.12 to 1.41 V). On the schematic the slow handover at ss_cold is 1.52 V.

At tt in slow mode the two worst junctions come after the start-up, at 54.6
and 57.1 us: each terminal stands 0.38 V over its switch well in steady state
there. It was not examined in that run; the next section reads it as the
driver's drag on the floating well.

What is left is the switch well lagging its terminal (and VOUT, in slow mode
at ff_hot), which the drawing makes worse than the schematic: the n-well's own
capacitance to the substrate is not in the schematic, and the drawn fast
start-up at ss_cold reads 0.47 V against 0.36 V. The ARM node over VDDC (Y12)
reaches 0.345 V at ss_hot in the fast start-up, at 0.14 us, and G below ground
is not among the worst three at any corner. The next section takes these up.
`forward_bias_fast` and `forward_bias_slow` stay
in `signoff/pending` with the drawn core's best figures.

## The drawn core's junctions, read by window

We read every junction pair of the eight start-up runs of the clean-clone
sign-off run of commit a5cf141 in two windows, the first cycles (before
0.5 us) and the rest of the run. Over 0.3 V there are four kinds:

| Window | Junction | Worst on the drawn core | Run |
|---|---|---|---|
| first cycles | terminal over its own well | 0.385 V at 0.10 us | fast, ss_cold |
| first cycles | ARM and G over VDDC | 0.394 and 0.338 V at 0.18 us | fast, ss_cold |
| rest | terminal over its own well near the handover, and DON and DOFF over the well with it | 0.468 V at 1.32 us | fast, ss_cold |
| rest | VOUT and the idle switch gate over the well | 0.482 V at 1.98 us | slow, ff_hot |
| rest | terminal, VOUT, NA, DRV and D2 over the well, in steady state | 0.384 V at 54.6 us | slow, tt |

In the clean-clone sign-off run of commit b206a55, with XMB5 below, two
junctions that the review of the fourth-stage attempt named are within 0.3 V
on the drawn core. G goes at most 0.239 V below ground at any corner and mode
(steady state at ss_cold, Y6), and START stands at most 0.062 V over CHARGE
(Y8). The low terminal reaches 0.301 V below the substrate (fast, ss_hot,
1.40 us).



### Mechanisms

- VOUT over the well at ff_hot in slow mode. While VOUT is below a PMOS
  threshold, XMB2 cannot hold the well at VOUT, and at ff_hot the well leaks
  down through each 500 ns half period, most likely through XMB3 into the low
  terminal. At 1.98 us the well
  is 0.48 V below VOUT (0.56 V).
- The well in steady state in slow mode. The slow turn-off decision lets DRV
  and D2 fall over about 40 ns while the switch still conducts. Their drains
  sit in the switch well, and the output stage's gate couples into it, so the
  floating well falls 0.27 V (3.43 to 3.16 V at tt), below VOUT and the
  terminal, until the switch gate rises.
- The handover. While START holds the switch as a diode, the terminal rises
  about a PMOS threshold over VOUT before the switch conducts, and only XMB3
  and the terminal's junction lift the well, so the lag grows with VOUT. The
  table below reads it per carrier period (extracted core with the trial
  devices of trial 1 below, fast start-up at ss_cold). After START is released
  near 1.2 us the comparators run but close the switch late until VDDC is near
  2 V, and the lag stays near 0.46 V.

| Period | VOUT | START | Lag |
|---|---|---|---|
| 6 | 0.66 V | 1.82 V | 0.21 V |
| 9 | 0.97 V | 2.04 V | 0.32 V |
| 11 | 1.17 V | 1.88 V | 0.37 V |
| 14 | 1.42 V | 0.71 V | 0.46 V |
| 17 | 1.52 V | 0.02 V | 0.47 V |
| 20 | 1.80 V | 0.02 V | 0.39 V |
| 24 | 2.07 V | 0.00 V | 0.29 V |
| 30 | 2.38 V | 0.00 V | 0.19 V |

  XMB3 has its source on the well, so near the handover it works with about
  1.5 V of body bias. To follow a terminal that slews at 0.3 V/ns, about
  0.7 pF of well needs 0.2 mA, which below one PMOS threshold only the
  terminal's own junction supplies (hand arithmetic).
- The first cycles. At the first peak (RF 1.09 V, VOUT 0 V at ss_cold on the
  schematic) the well's capacitance divides between the terminal and the
  nodes that stay low, and below one PMOS threshold of swing only native
  devices and junctions conduct. The review of the fourth-stage attempt ran
  the candidates (Y11, Z1, Z2): a 300 um native diode reached 0.289 V for
  7.4 points of PCE at ff_hot, a 0.57 pF capacitor from terminal to well
  0.254 V for 2 to 2.9 points with the well dragged below VOUT in every
  cycle, a native gated by START is shut because START is 0.13 V in that half
  cycle, a PMOS gated by the opposite terminal conducts from VOUT into the
  terminal in every cycle, and a switch gate held at the well stops the
  start-up. We found no candidate without a steady-state cost at ff_hot, so
  none was run here. On the drawn core the n-well's own capacitance adds to
  the divider, and the first-cycle figure is 0.385 V at ss_cold.
- ARM and G over VDDC. Both are coupled up while VDDC is near 0 V and START
  is still below 1 V (0.06 V at 0.10 us, 1.05 V at 0.18 us), so a hold gated
  by START would come too late.

### Trials on the extracted core

Each trial added the devices to the schematic and, undrawn, to the folded
extracted netlist of the drawn core, and ran `signoff sim
signoff/abarect.toml BENCH --corner CORNER --samples 0` on a scratch copy of
commit 32c17bc. The first row is the clean-clone run of commit a5cf141.

| Trial | Devices | startup_fast, ss_cold | startup_slow, tt | startup_slow, ff_hot | startup_slow, ss_cold | fast at tt: PCE, control current |
|---|---|---|---|---|---|---|
| 0 | none | 0.468 V | 0.384 V | 0.482 V | 0.455 V | 83.44%, 100.66 uA |
| 1 | XMB4, a 4/0.5 PMOS from each terminal to its well gated by the switch gate; XMB5, a 2/2 native diode from VOUT to each well | 0.466 V | 0.339 V | 0.285 V | not run | 83.21%, 101.48 uA |
| 1a | XMB4 alone | not run | not run | not run | not run | 83.21%, 100.67 uA |
| 1b | XMB5 alone | not run | not run | not run | not run | 83.44%, 100.68 uA |
| 2 | trial 1 with XMB3 at 150/2 in place of 16/0.9 | 0.404 V | not run | not run | 0.389 V | not run |
| 3 | trial 1 with native diodes from ARM and G to VDDC, 0.42/4 | 0.467 V | not run | not run | 0.408 V | not run |
| 5 | XMB4 at 1/0.5, XMB5, the diode on ARM at 1/4 and on G at 0.42/4 | 0.463 V | 0.377 V | not run | not run | 83.33%, 100.92 uA |
| 6 | trial 5 without XMB4 | 0.464 V | 0.384 V | 0.357 V | not run | not run |

- XMB5 takes ff_hot's slow start-up from 0.482 to 0.285 V with XMB4 and to
  0.357 V alone, with no cost in the fast bench. In steady state the well is
  never below VOUT, so it carries only leakage from the well into VOUT.
- XMB4 removes the slow-mode steady-state junctions at tt (trial 1 against
  trial 6). At 4 um it cost 0.23 point of PCE and 0.0016 of VOUT ratio at tt
  with no change of control current, and at 1 um 0.11 point. Tied to its
  terminal while it conducts, the switch most likely loses the forward body
  bias that the lagging well gave it; this was not examined further.
- The 150 um XMB3 brings the handover to 0.404 V on the extracted core,
  against 0.25 to 0.30 V on the schematic in the review. It stays over
  0.3 V, so it was not drawn.
- The diodes on ARM and G bring them to 0.271 and 0.275 V at ss_cold in the
  fast start-up (trial 5). They are not drawn yet.
- In trial 2 the fast start-up at tt gave 0.355 V.

### The tie drawn, and taken out

XMB4 at 1/0.5 um and XMB5 were drawn above each MP, DRC and LVS clean, with
53.9 fF of wiring on each switch gate (53.3 fF before). On that drawn core
(`signoff sim signoff/abarect.toml BENCH --corner CORNER --samples 0` on
commit 908f018, and slow_change on commit bab980f, which adds the shorter
SLOW-change bench to it):

| Bench | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| startup_fast, forward_bias_v | 0.407 V | 0.464 V | 0.376 V | 0.337 V |
| startup_slow, forward_bias_v | 0.360 V | 0.429 V | 0.328 V | 0.290 V |
| fast: PCE, VOUT ratio, control current | 83.34%, 0.8815, 100.04 uA | not run | 82.71%, 0.8672, 94.50 uA | 82.19%, 0.8814, 113.26 uA |
| slow_change: dip ratio, gate edges | 1.0198, 2 | 1.0311, 2 | 1.0113, 2 | 1.0087, 2 |

The comparator deck in fast mode at tt then read Voff as -9.0 mV, against
75.7 mV before. The deck takes its operating point with the terminal 0.3 V
below VDDC, where the floating well settles 0.3 V below the terminal. When
the switch closes, XMB4 lifts the well to the terminal, the sense devices lose
their forward body bias, DON falls back and AB resets the latch 17 ns after
turn-on, which the deck reads as turn-off. Started from 0 V instead, so that
XMB2 first sets the well at VOUT as in the rectifier, the same deck read Von
-36.6 mV and Voff 86.2 mV (ngspice on a copy of that run's deck). The deck's
thresholds thus depend on where the floating well starts, and XMB4 moves the
turn-off threshold by about 10 mV. XMB4 is left out until the decks set the
well as the rectifier does and its threshold shift is measured in both modes.

### XMB5 as built

XMB5 alone is built and drawn (DRC and LVS clean). On the drawn core
(`signoff sim signoff/abarect.toml BENCH --corner CORNER --samples 0` on
commit 64f4910):

| Bench, corner | Before (clean-clone run of commit a5cf141) | With XMB5 |
|---|---|---|
| startup_fast, ss_cold | 0.468 V | 0.471 V |
| startup_slow, tt | 0.384 V | 0.385 V |
| startup_slow, ss_cold | 0.455 V | 0.455 V |
| startup_slow, ff_hot | 0.482 V | 0.358 V |
| fast, tt: PCE, VOUT ratio, control current | 83.44%, 0.8825, 100.66 uA | 83.44%, 0.8825, 100.66 uA |
| fast, ss_hot: PCE, VOUT ratio, control current | 82.75%, 0.8674, 94.26 uA | 82.76%, 0.8674, 94.27 uA |
| comparator, tt: Von, Voff | -36.42, 75.72 mV | -36.42, 75.72 mV |
| comparator_slow, tt: Von, Voff | -34.88, 66.22 mV | -34.88, 66.16 mV |

The fast start-up at ss_cold is 3 mV worse. A 1/1 um XMB5 in place of 2/2 on
the extracted core gave the same figures within 1 mV, so its size is not the
cause; the cause was not found. The clean-clone sign-off run of commit b206a55
gives, on the drawn core with XMB5:

| Bench, corner | forward_bias_v | Before (a5cf141) | Worst three |
|---|---|---|---|
| startup_fast, tt | 0.408 V | 0.407 V | RFP over WELLP at 1.21 us, RFN over WELLN at 1.25 us (0.403 V), DONN over WELLN at 1.40 us (0.375 V) |
| startup_fast, ss_cold | 0.471 V | 0.468 V | RFN over WELLN at 1.32 us, RFP over WELLP at 1.21 us (0.469 V), DONP over WELLP at 1.51 us (0.426 V) |
| startup_fast, ss_hot | 0.379 V | 0.376 V | RFN over WELLN at 1.24 us, RFP over WELLP at 1.28 us (0.377 V), ARM of the N side over VDDC at 0.14 us (0.345 V) |
| startup_fast, ff_hot | 0.338 V | 0.337 V | RFP over WELLP at 0.99 us, RFN over WELLN at 1.03 us (0.335 V), DONP over WELLP at 1.36 us (0.319 V) |
| startup_slow, tt | 0.385 V | 0.384 V | RFN over WELLN at 53.05 us, DONN over WELLN at 3.89 us (0.385 V), RFP over WELLP at 53.55 us (0.377 V) |
| startup_slow, ss_cold | 0.455 V | 0.455 V | RFN over WELLN at 4.91 us, RFP over WELLP at 4.35 us (0.398 V), DONN over WELLN at 5.00 us (0.354 V) |
| startup_slow, ss_hot | 0.338 V | 0.337 V | RFP over WELLP at 4.43 us, RFN over WELLN at 3.88 us (0.304 V), DONN over WELLN at 3.89 us (0.285 V) |
| startup_slow, ff_hot | 0.358 V | 0.482 V | RFP over WELLP at 4.50 us, DONP over WELLP at 4.50 us (0.350 V), DOFFP over WELLP at 4.50 us (0.324 V) |

In the first 0.5 us the worst are ARM over VDDC (0.394 V at ss_cold), the
terminal over its well (0.385 V at ss_cold) and G over VDDC (0.338 V). What
stays is the handover lag at every corner, the first cycles, ARM and G, and
in slow mode the driver's drag of the well, which XMB4 held (0.385 V at tt in
steady state, and at ff_hot the 0.358 V at 4.50 us).

### Logic clamps

Native diodes from ARM (1/4 um) and G (0.42/4 um) to VDDC, XMCLA and XMCLG in
gate_comparator, hold both nodes in the first cycles, while VDDC is near 0 V
and START is still too low for a hold. They are drawn left of the logic rows
of each comparator, with their sources on one VDDC riser. ARM leaves the rows
on gap track 5 and G on track 4, which it reaches from track 1 over a metal2
hop. DRC and LVS are clean. The wiring of ARM rises from 5.74 to 8.51 fF and
that of G from 3.55 to 7.32 fF, 92.7 fF a side over the toggling nets against
85.7 fF (`signoff extract signoff/rect_core.toml`).

On the drawn core (`signoff sim signoff/abarect.toml BENCH --corner CORNER
--samples 0` on commit c6cb43d):

| Figure | Before (XMB5 alone) | With the clamps |
|---|---|---|
| ARM over VDDC, startup_fast at ss_cold | 0.394 V | 0.267 V |
| G over VDDC, startup_fast at ss_cold | 0.338 V | 0.250 V |
| ARM over VDDC, startup_fast at tt | 0.356 V | 0.211 V |
| forward_bias_v, startup_fast at ss_cold and tt | 0.471, 0.408 V | 0.464, 0.409 V |
| forward_bias_v, startup_slow at ss_cold and tt | 0.455, 0.385 V | 0.455, 0.387 V |
| fast at tt: PCE, control current | 83.44%, 100.66 uA | 83.40%, 101.21 uA |
| fast at ss_hot: PCE, VOUT ratio | 82.76%, 0.8674 | 82.71%, 0.8673 |
| comparator at tt: Von, Voff | -36.42, 75.72 mV | -36.41, 75.61 mV |
| comparator_slow at tt: Von, Voff | -34.88, 66.16 mV | -34.89, 66.23 mV |

In the first 0.5 us only the well lag is left over 0.3 V: the terminal over
its well (0.385 V at ss_cold) and DOFF over the well with it (0.309 V). The
gate latch's stack node G4 now goes 0.312 V below ground at ss_cold in the
fast start-up (1.13 us, while START is high), against 0.292 V before. Its
keeper XMG9N is gated by AB, which is only at VDDC, near 1.2 V, then; this was
not examined further.

The clean-clone sign-off run of commit c6cb43d, with XMB5 and the clamps, on
the drawn core:

| Bench, corner | forward_bias_v | Worst three |
|---|---|---|
| startup_fast, tt | 0.409 V | RFP over WELLP at 1.13 us, RFN over WELLN at 1.17 us (0.408 V), DONN over WELLN at 1.47 us (0.377 V) |
| startup_fast, ss_cold | 0.464 V | RFN over WELLN at 1.39 us, RFP over WELLP at 1.36 us (0.456 V), DONP over WELLP at 1.51 us (0.426 V) |
| startup_fast, ss_hot | 0.378 V | RFN over WELLN at 1.24 us, RFP over WELLP at 1.28 us (0.377 V), DONN over WELLN at 1.39 us (0.337 V) |
| startup_fast, ff_hot | 0.339 V | RFP over WELLP at 0.99 us, RFN over WELLN at 1.03 us (0.337 V), DONP over WELLP at 1.36 us (0.319 V) |
| startup_slow, tt | 0.387 V | RFN over WELLN at 55.05 us, RFP over WELLP at 32.55 us (0.385 V), DONN over WELLN at 4.86 us (0.379 V) |
| startup_slow, ss_cold | 0.455 V | RFN over WELLN at 4.91 us, RFP over WELLP at 4.35 us (0.399 V), DONN over WELLN at 5.00 us (0.354 V) |
| startup_slow, ss_hot | 0.338 V | RFP over WELLP at 4.43 us, RFN over WELLN at 3.88 us (0.302 V), DONN over WELLN at 3.89 us (0.300 V) |
| startup_slow, ff_hot | 0.359 V | RFP over WELLP at 4.49 us, DONP over WELLP at 4.49 us (0.351 V), DOFFP over WELLP at 4.50 us (0.326 V) |

Outside the well, in the same run: ARM at most 0.267 V and G at most 0.250 V
over VDDC, G at most 0.193 V below ground, START at most 0.062 V over CHARGE,
G4 0.312 V below ground (fast, ss_cold, 1.13 us) and the low terminal 0.312 V
below the substrate (fast, ss_hot, 1.40 us). The first 0.5 us read 0.385 V at
ss_cold, all of it the well lag.

What is left over 0.3 V:

- the handover lag at every corner in both modes, and DON and DOFF over the
  well with it (0.46 V at ss_cold);
- the first-cycle lag (0.385 V at ss_cold), for which no candidate without a
  steady-state cost is known;
- in slow mode the driver's drag of the well, in steady state at tt (0.387 V)
  and at ff_hot near 4.5 us, which XMB4 held on the extracted core and in its
  drawing; it waits for comparator decks that set the well as the rectifier
  does;
- G4 and the low terminal, both within 12 mV of the limit.
