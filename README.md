# abarect

abarect is an active full-wave rectifier IP for an inductively powered implant or
telemetry tag, on the SKY130 5 V transistors (g5v0d10v5). Two PMOS switches
connect the coil terminals to VOUT and two cross-coupled NMOS return the low
terminal to ground. Each PMOS switch is driven by its own gate-control
comparator, which compares the terminal with VOUT through PMOS of matched
threshold. The SLOW pin switches the comparators' bias between a fast mode for a
13.56 MHz carrier and a slow, low-current mode for 1 MHz. Dynamic bulk switches
tie each switch well to the higher of its terminal and VOUT. Within the input
range VOUT is set by the rectifier's own drop. The shunt clamp sinks 5 mA only
at 5.62 to 6.60 V of VOUT over the corners (clamp_dc bench on the schematic
clamp, run on commit dbe14c6, design note on the clamp hold), above the 5.5 V
gate rating, so it does not protect the devices from a coupling above 5.0 V
peak. The rectifier runs from its own output.

The technique follows the threshold-matched comparator and dynamic bulk switches
of "Efficiency-enhanced CMOS rectifier for wireless telemetry" (Chen, Chen and
Liu, Electronics Letters, 2007), Fig. 2.

```
            +------------------------- abarect ---------------------------+
  RFP ------+--------------+                                              |
            |        +-----+------+ GATEP +-----------------+             |
            |        | pass_stage |<------| gate_comparator |x2           |
  RFN ------+--------+ MP1 MP2    | GATEN |  matched PMOS   |             |
            |        | MN1 MN2    |<------|  latches, driver|             |
            |        +-----+------+       +--------+--------+             |
            |   WELLP/N    |                       | fast legs            |
            |  +-----------+-+            +--------+--------+             |
            |  | bulk_switch | x2         |   speed_bank    |<-- SLOW ----+
            |  +-------------+            +--------+--------+             |
            |              | VOUT               VDDC (tied to VOUT)        |
            |              +---------+------------+------------------------+-- VOUT
            |                        |   clamp    |
            |                        +------------+
            +--------------------------- GND ----------------------------+-- GND
```

| Port | Direction | Function |
|---|---|---|
| RFP, RFN | input | Coil terminals, 3.3 to 5.0 V peak differential with the rectifier running, at 1 or 13.56 MHz |
| VOUT | output | Rectified output, for 2 kOhm with 1 nF |
| GND | ground | Substrate and return |
| SLOW | input | Low or open selects fast mode, high (above about 1 V) selects slow mode |

## Design

Each gate comparator senses its terminal against VDDC through PMOS of matched
threshold: a diode-connected reference sets NA, and two sense devices with
their sources on the terminal drive triode NMOS loads. The turn-on sense (DON)
trips at a Von of -36.4 mV in fast mode and -34.9 mV in slow mode, and the
turn-off sense (DOFF) at a Voff of 75.6 mV and 66.2 mV (extracted core at tt,
block benches below). These are thresholds read on a sweep of 1 mV/ns
(0.07 mV/ns in slow mode), so they include the decision delay. Every matched
device is written in the schematic with the fingers that the drawing has.
Squaring inverters make A (terminal above Von) and B (drop above Voff).

- The gate latch sets on A while the comparator is not armed, and resets when
  the terminal falls below Von, or on BB (drop below Voff) once armed.
- The arm latch sets on B while CL, an inverter on the switch gate itself, shows
  the switch closed, and clears once the terminal is below VOUT. An armed
  switch cannot close again in the same half cycle.
- The driver stage DRV = not(GX, or ARM and BB) drives the output stage, so an
  armed turn-off reaches the switch gate two stages after BB, ahead of the
  latch.

The speed bank adds one fast leg to each comparator in fast mode. A leg holds a
reference at a quarter of the sense density and sense devices of 10 and 20 um,
so the sense current, which comes from the terminal and not from VDDC, is about
thirteen times the slow unit's. The thresholds stay the same in both modes and
only the delay scales. Junction nodes of the logic's PMOS stacks are held by
small NMOS while their stack is off.

From 0 V the speed bank's START signal is high while VDDC is still well below
the terminal peaks. It holds each switch gate at VDDC and the sense outputs at
ground, so the switches start as diodes, and falls between 1.1 and 1.4 V of
VDDC, where the comparators take over. While VOUT is still below a PMOS
threshold the bulk switch cannot hold a well up to VOUT, so a native diode
from VOUT to each well (XMB5) does, and native diodes from ARM and G to VDDC
keep those two logic nodes from being coupled over VDDC before START rises.

## Results

The extracted column comes from `.ci/run` on a clean clone of commit c6cb43d
with an empty HOME (`signoff run signoff/abarect.toml`, which simulates the
drawn core from its extracted netlist, folded by `make netlist`, with the
clamp as a schematic). The schematic column for the fast bench comes from
`signoff sim signoff/abarect.toml fast --corner tt,ss_cold,ss_hot,ff_hot
--samples 0 --schematic` on the same commit. Each cell gives the value at
typical (tt), then the worst over the four corners (tt, ss_cold, ss_hot,
ff_hot), the twelve mismatch samples or the five model amplitudes, with where
it occurred. Rows that are not met stand in `signoff/pending` with their
reasons.

| Row | Limit | Schematic: tt, worst | Extracted: tt, worst | Status |
|---|---|---|---|---|
| function_typ | at least 65% | 84.1% | 83.4% | met |
| pce_fast | at least 65% | 84.1%, 82.9% (ff_hot) | 83.4%, 82.2% (ff_hot) | met |
| pce_fast_mismatch | at least 65% | not run | 83.2% (tt sample 11) | met |
| vout_ratio_fast | at least 0.85 | 0.888, 0.873 (ss_hot) | 0.882, 0.867 (ss_hot) | met |
| vout_ratio_fast_mismatch | at least 0.85 | not run | 0.879 (tt sample 1) | met |
| reverse_charge_fast | at most 3% | 0.687%, 0.842% (ff_hot) | 0.963%, 1.105% (ff_hot) | met |
| control_current_fast | at most 120 uA | 91.2 uA | 101.2 uA | met |
| pce_slow | at least 70% | not run | 92.5%, 90.9% (ff_hot) | met |
| startup_fast | at most 8 us | not run | 3.36 us, 3.39 us (ss_hot) | met |
| startup_slow | at most 40 us | not run | 6.52 us, 7.02 us (ff_hot) | met |
| forward_bias_fast | at most 0.3 V | not run | 0.409 V, 0.464 V (ss_cold) | missed |
| forward_bias_slow | at most 0.3 V | not run | 0.387 V, 0.455 V (ss_cold) | missed |
| clamp_stability | at least 45 deg | not run | 71.1 deg, 67.9 deg (ss_cold) | met |
| model_agreement | at most 3 pp | not run | 1.86 pp at 3.6 V, 2.03 pp (3.3 V) | met |
| pce_fast_stretch | at least 75% | 84.1%, 82.9% (ff_hot) | 83.4%, 82.2% (ff_hot) | met (stretch) |
| clamp_hold | at most 4.6 V | not run | 4.62 V, 4.62 V (tt vdd=5.0) | missed (stretch) |
| fast_mode_1mhz_opens | at least 2 | not run | 2 at every corner | met |
| fast_mode_1mhz_no_chatter | at most 2 | not run | 2 at every corner | met |
| slow_mode_opens | at least 2 | not run | 2 at every corner | met |
| slow_mode_no_chatter | at most 2 | not run | 2 at every corner | met |
| slow_change_dip | at least 0.9 | not run | 1.008, 1.007 (ss_hot) | met |
| slow_change_opens | at least 2 | not run | 2 at every corner | met |
| slow_change_no_chatter | at most 2 | not run | 2 at every corner | met |
| voff_above_von_fast | at least 0 mV | not run | 112.0 mV, 103.7 mV (ss_hot) | met |
| voff_above_von_slow | at least 0 mV | not run | 101.1 mV, 99.3 mV (ff_hot) | met |
| slow_mode_no_chatter_5v0 | at most 2 | not run | 2 (ss_cold vdd=5.0) | met |

The two stretch rows are printed and gate nothing. `clamp_hold` was met in
the run of commit 22f1ddb (4.59 V at worst) and is now missed: VOUT at 5.0 V
peak is 4.61 to 4.62 V at tt, ss_cold and ff_hot. The clamp hardly conducts
there, and three shorter sense stacks left VOUT within 6 mV: VOUT is what the
rectifier delivers, and the redrawn core's higher VOUT ratio (0.882 against
0.871 at tt) lifted it past 4.6 V. A clamp that holds it needs a gain stage
within its leakage budget (design note on the clamp hold). The binding rows
that are met keep these margins at their worst corner: 17.2 points of
fast-mode PCE, 0.0173 of VOUT ratio (ss_hot), 1.90 points of reverse charge,
20.9 points of slow-mode PCE, 4.6 us and 33.0 us of start-up time, 18.8 uA of
control current at tt, 22.9 deg of clamp phase margin and 0.97 points of
model agreement. The SLOW-change rows run at all four corners on a shorter
bench that starts each pass with the tank charged (SLOW-change bench note).

The control current at tt is 101.2 uA on the extracted core, against 139.5 uA
on the router drawing of commit 22f1ddb, and 91.2 uA on the schematic. The
comparator is now drawn in row pairs as standard cells are, with 92.7 fF of
wiring a side on its toggling nets against about 312 fF (design note on control
current).

The forward bias rows stay open: the switch well lags its terminal near the
handover at every corner, in the first cycles and, in slow mode, in steady
state at tt, where the falling driver drags the floating well below the
terminal. The well diode XMB5 took the slow start-up at ff_hot from 0.482 to
0.359 V, the clamps on ARM and G hold both within 0.27 V of VDDC in the first
cycles (0.394 V before), and every corner is below the 0.579 V and 0.525 V of
the core of commit 54d282b (start-up note). On the drawn core START's
pull-down had to be shortened, because at ff_hot START
lingered near 1.0 V and the fast start-up stalled at 1.18 V of VOUT
(start-up-stall note).

The whole `.ci/run` of commit c6cb43d took 21 minutes 15 seconds and 137.3 CPU
minutes on 8 cores (CPU note). The run of commit 09e5b87, which tidies the
layout script and the model bench without changing the drawing or the decks,
printed the same figures in 21 minutes 21 seconds and 140.5 CPU minutes.

## Layout

The core (`rect_core`: pass stage, two gate comparators, speed bank and two
bulk switches) is drawn by `layout/rect_core.tcl` with the PDK's device
generators and explicit wires. `make layout` writes build/rect_core.gds, and
`signoff run signoff/rect_core.toml` checks it: zero DRC errors, an LVS match,
and the core's own row on its extracted netlist. The core measures 163.0 um by
77.0 um (12,556 um2, the `rect_core.area_um2` figure of the clean-clone run of
commit c6cb43d), against 40,701 um2 for the router drawing of commit 22f1ddb.

Each comparator is one cell, placed beside MP1 and again, mirrored, beside MP2,
and is drawn as standard cells are: row pairs of one PMOS row over one NMOS
row, a vertical poly gate shared by each P/N pair, shared diffusion, li1 and
metal1 for local nets, metal2 only between row pairs, and no metal3 or metal4
inside. The sense part holds the slow unit's reference and sense PMOS in one
row of 0.42 um fingers over the fast leg's row of 1.25 um fingers, each row
with a dummy at each end, in one n-well on the switch well; matching is by
rows with end dummies, not common-centroid. The loads, holds, clamps and the
squaring inverters sit within a few um of the sense devices. The extraction
gives no capacitance between DON and DOFF, and 0.7 fF and 1.2 fF from each to
its terminal. The logic part is one row pair in signal-path order. The switch
current paths run on 6 um of metal3 for a 30 mA peak. The pass stage, bulk
switches and floorplan are those of the hand drawing of commit 549017a, with
the well diodes XMB5 above the switches and the ARM and G clamps left of the
logic rows. The script has 863 lines, over the 700 or so that the plan allows: one table entry
or one wire a line for about 230 devices (note on the hand-placed core).

The extracted netlist has one transistor a finger (397). `make netlist` folds
the parallel fingers of each transistor into one instance with `nf` (229),
which the benches simulate: the fast bench at tt gives the same PCE within
0.002 points and runs 2.6 times faster (CPU note).

Three planted faults stand in the configurations, each a patch applied to a
copy. In signoff/rect_core.toml, `low_gate_via` leaves out the via on the
low-side gate drops of the layout script, and `driver_polarity` feeds the
comparator's output stage from the latch instead of the driver stage in the
schematic; LVS catches both. A drawn version of `driver_polarity` that
`core_pce_fast` catches is in the history, not applied, because it needs six
calibration passes at every corner and the sign-off would then pass
30 minutes (note on the driver-polarity fault). In signoff/abarect.toml, `leg_load_copied` gives
the fast leg's turn-off load the size of a turn-on load (1.45/12 um in place
of 1.68/3.45 um) in the schematic and the drawing alike, which moves Voff
below Von; the row `voff_above_von_fast` catches it at every corner.

![rect_core layout](doc/rect_core_layout.png)

| Core row (signoff/rect_core.toml, extracted, clean-clone run of c6cb43d) | Limit | tt | Worst |
|---|---|---|---|
| core_pce_fast | at least 65% | 83.4% | 82.3% (ff_hot) |

## Block benches and the model

The comparator decks simulate the drawn core with VOUT and VDDC at 0.9 of the
input peak (3.24 V) and RFN at ground, and read the switch gate. The pass stage
deck runs at 3.3 V. Figures at tt from the same `.ci/run`:

| Figure | Fast mode | Slow mode |
|---|---|---|
| Turn-on threshold Von at 1 mV/ns (slow mode 0.07 mV/ns) | -36.4 mV | -34.9 mV |
| Turn-off threshold Voff at the same sweep | 75.6 mV | 66.2 mV |
| Turn-on time, terminal at 0.15 V/ns (slow mode 13.56 times slower) | 2.95 ns | 15.1 ns |
| Turn-off lateness, drop falling at 0.09 V/ns after an 8 ns hold (slow mode likewise) | 1.06 ns | 13.9 ns |
| Idle current, both comparators and the bank | 3.5 uA | 1.7 uA |
| Charge of one switching cycle beyond the idle current | 4.37 pC | 9.66 pC |
| Rp, Rn, gate charge of one switch over 3.3 V | 16.6 Ohm, 8.1 Ohm, 1.77 pC | |

The thresholds include the decision delay times the sweep rate; the deck takes
its operating point with the terminal 0.3 V below VDDC, so that every latch
starts reset (note on two bench faults found with the folded netlist). The
comparator decks time their delays from the source of the terminal, so their
lateness reads higher than the fast bench's, which takes it from the current
zero (-0.09 ns at tt, an early turn-off). The pass stage figures come from the
model bench's pass_stage runs in the same sign-off run; the pass_stage bench
itself is not run in CI, as no row uses it.

The Python model (`model/`) solves one half period of the rectifier in steady
state from these block figures and the benches' coil, tuning and load. The
command bench `model` runs the block decks and the transistor fast bench at
each amplitude through the corner's header and netlists, and prints the model's
PCE beside the transistors'. Its agreement and its known departures are in the
model note. abarect has no synthesised logic, so it has no digital flow, no
Icarus bench and no logic fault.

The datasheet is [doc/datasheet.md](doc/datasheet.md), with its plots made by
`make datasheet` from a whole sign-off run.

## Commands

The tests, and the fast bench at typical (the main job while designing):

    make test
    make run

Both install the Python packages that they use before they run, and `make run`
draws and extracts the core first when its folded netlist is missing or older
than the script and cells, because the benches simulate the drawn core. `make BENCH` runs any one bench at tt (fast, slow, slow_fast_mode,
slow_change, startup_fast, startup_slow, overdrive, clamp_loop, clamp_dc,
comparator, comparator_slow, pass_stage, model). `make layout` draws the core into
build/rect_core.gds, `make netlist` extracts it and folds its fingers into
build/rect_core_folded.spice, which the benches simulate, and `make
layout_png` redraws the picture above.
`make datasheet` redraws the datasheet's plots from build/signoff/abarect,
running the whole sign-off first when that folder holds none.
`make junctions` writes the start-up benches' junction list again from the
netlist, and `make crossings` runs each block's bench at the crossings of the
specification's ranges (outside CI, about 40 CPU-minutes in the range-crossings note's run). CI runs `.ci/run`,
which runs `make test`, `make layout netlist` and then `signoff run` on every
configuration in `signoff/`.

## Tools

The project needs ngspice, Magic and netgen, the sky130A PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, the klayout
module of `$PYTHON_EXE` for the layout picture, and `signoff`, the sign-off
command of this machine. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`
with its reason. `.ci/run` installs what it uses, apt packages too.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice decks, one a bench, the shared calibration and comparator bodies, and the range-crossing configuration |
| measure/ | waveform measurement, run as each deck's post script |
| model/ | the behavioural model and its command bench |
| layout/ | the Magic script that draws the core, and the script that folds the extracted fingers of each transistor |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the datasheet and its plot script, the design review table, the design notes, the layout picture and its script |
