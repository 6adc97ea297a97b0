# abarect

abarect is an active full-wave rectifier IP for an inductively powered implant or
telemetry tag, on the SKY130 5 V transistors (g5v0d10v5). Two PMOS switches
connect the coil terminals to VOUT and two cross-coupled NMOS return the low
terminal to ground. Each PMOS switch is driven by its own gate-control
comparator, which compares the terminal with VOUT through PMOS of matched
threshold. The SLOW pin switches the comparators' bias between a fast mode for a
13.56 MHz carrier and a slow, low-current mode for 1 MHz. Dynamic bulk switches
tie each switch well to the higher of its terminal and VOUT, and a shunt clamp
keeps VOUT below the 5 V devices' limit. The rectifier runs from its own output.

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
| RFP, RFN | input | Coil terminals, 3.3 to 5.0 V peak differential at 1 or 13.56 MHz |
| VOUT | output | Rectified output, for 2 kOhm with 1 nF |
| GND | ground | Substrate and return |
| SLOW | input | Low or open selects fast mode, high (above about 1 V) selects slow mode |

## Design

Each gate comparator senses its terminal against VDDC through PMOS of matched
threshold: a diode-connected reference sets NA, and two sense devices with
their sources on the terminal drive triode NMOS loads. The turn-on sense (DON)
trips at a static Von of -24.5 mV in fast mode and -33.5 mV in slow mode, and
the turn-off sense (DOFF) at a static Voff of 65.6 mV and 69.3 mV (extracted
core at tt, block benches below). Squaring inverters make
A (terminal above Von) and B (drop above Voff).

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

## Results

The extracted column comes from `.ci/run` on a clean clone of commit 22f1ddb
with an empty HOME (`signoff run signoff/abarect.toml`, which simulates the
drawn core from its extracted netlist with the clamp as a schematic). The
schematic column for the fast bench comes from `signoff sim
signoff/abarect.toml fast --corner CORNER --samples 0 --schematic` on the same
cells. Each cell gives the value at typical (tt), then the worst over the four
corners (tt, ss_cold, ss_hot, ff_hot), the twelve mismatch samples or the five
model amplitudes, with where it occurred. Rows that are not met stand in
`signoff/pending` with their reasons.

| Row | Limit | Schematic: tt, worst | Extracted: tt, worst | Status |
|---|---|---|---|---|
| function_typ | at least 65% | 83.8% | 81.5% | met |
| pce_fast | at least 65% | 83.8%, 82.6% (ff_hot) | 81.5%, 80.1% (ff_hot) | met |
| pce_fast_mismatch | at least 65% | not run | 81.4% (tt sample 4) | met |
| vout_ratio_fast | at least 0.85 | 0.888, 0.874 (ss_hot) | 0.871, 0.855 (ss_hot) | met |
| vout_ratio_fast_mismatch | at least 0.85 | not run | 0.868 (tt sample 4) | met |
| reverse_charge_fast | at most 3% | 0.655%, 0.680% (ff_hot) | 0.879%, 0.892% (ff_hot) | met |
| control_current_fast | at most 120 uA | 107.3 uA | 139.5 uA | missed |
| pce_slow | at least 70% | not run | 91.2%, 89.6% (ff_hot) | met |
| startup_fast | at most 8 us | not run | 3.17 us, 3.50 us (ss_cold) | met |
| startup_slow | at most 40 us | not run | 6.51 us, 7.00 us (ff_hot) | met |
| forward_bias_fast | at most 0.3 V | not run | 0.542 V, 0.579 V (ss_cold) | missed |
| forward_bias_slow | at most 0.3 V | not run | 0.396 V, 0.525 V (ss_cold) | missed |
| clamp_stability | at least 45 deg | not run | 71.1 deg, 67.9 deg (ss_cold) | met |
| model_agreement | at most 3 pp | not run | 0.58 pp at 3.6 V, 0.80 pp (3.3 V) | met |
| pce_fast_stretch | at least 75% | 83.8%, 82.6% (ff_hot) | 81.5%, 80.1% (ff_hot) | met (stretch) |
| clamp_hold | at most 4.6 V | not run | 4.57 V, 4.59 V (ss_cold vdd=5.0) | met (stretch) |
| fast_mode_1mhz_opens | at least 2 | not run | 2 at every corner | met |
| fast_mode_1mhz_no_chatter | at most 2 | not run | 2 at every corner | met |
| slow_mode_opens | at least 2 | not run | 2 at every corner | met |
| slow_mode_no_chatter | at most 2 | not run | 2 at every corner | met |
| slow_change_dip | at least 0.9 | not run | 1.006 (tt), 1.012 (ss_cold) | met |
| slow_change_opens | at least 2 | not run | 2 at tt and ss_cold | met |
| slow_change_no_chatter | at most 2 | not run | 2 at tt and ss_cold | met |
| voff_above_von_fast | at least 0 mV | not run | 90.1 mV, 78.7 mV (ss_hot) | met |
| voff_above_von_slow | at least 0 mV | not run | 102.8 mV, 94.6 mV (ss_cold) | met |
| slow_mode_no_chatter_5v0 | at most 2 | not run | 2 (ss_cold vdd=5.0) | met |

The two stretch rows are printed and gate nothing. The binding rows that are
met keep these margins at their worst corner: 15.1 points of fast-mode PCE,
0.0047 of VOUT ratio (ss_hot), 2.11 points of reverse charge, 19.6 points of
slow-mode PCE, 4.5 us and 33.0 us of start-up time, 22.9 deg of clamp phase
margin and 2.2 points of model agreement. The SLOW-change rows run at tt and
ss_cold; ss_hot and ff_hot met them in the clean-clone run of commit d111df9.

The control current at tt is 139.5 uA on the extracted core against the 120 uA
limit, and 107.3 uA on the schematic (12.7 uA of margin). The drawn wiring on
the comparators' toggling nets accounts for the difference (design note on
control current).

A hand-placed drawing of the core, with start-up holds for the switch gates and
sense outputs and a smaller driver and output stage, was built, DRC and LVS
clean, and not kept. It drew 123.8 uA at tt and its start-up holds brought the
forward bias to 0.50 V and 0.42 V at ss_cold, but its sense-node wiring slowed
the comparator so that `vout_ratio_fast` fell to 0.8485 at ss_hot (note on the
hand-placed core, which gives its runs).

The whole `.ci/run` of commit 22f1ddb took 27 minutes on 8 cores (CPU note).

## Layout

The core (`rect_core`: pass stage, two gate comparators, speed bank and two
bulk switches) is drawn by `layout/rect_core.tcl` with the PDK's device
generators and explicit wires. `make layout` writes build/rect_core.gds, and
`signoff run signoff/rect_core.toml` checks it: zero DRC errors, an LVS match,
and the core's own row on its extracted netlist. The core measures 216.4 um by
188.1 um (40,701 um2, the `rect_core.area_um2` figure of the clean-clone run of
commit 22f1ddb). Each comparator's reference and sense PMOS are
interdigitated with dummies, and each fast leg is common-centroid. The switch
current paths run on 6 um of metal3 for a 30 mA peak.

Three planted faults stand in the configurations, each a patch applied to a
copy. In signoff/rect_core.toml, `low_gate_via` leaves out the via on the
low-side gate drops of the layout script, and `driver_polarity` feeds the
comparator's output stage from the latch instead of the driver stage in the
schematic; LVS catches both. In signoff/abarect.toml, `leg_load_copied` gives
the fast leg's turn-off load the size of a turn-on load in the schematic and the
drawing alike, which moves the model's Voff and turn-off delay; the row
`voff_above_von_fast` catches it at every corner.

![rect_core layout](doc/rect_core_layout.png)

| Core row (signoff/rect_core.toml, extracted, clean-clone run of 22f1ddb) | Limit | tt | Worst |
|---|---|---|---|
| core_pce_fast | at least 65% | 81.5% | 80.1% (ff_hot) |

## Block benches and the model

The comparator decks simulate the drawn core with VOUT and VDDC at 0.9 of the
input peak (3.24 V) and RFN at ground, and read the switch gate. The pass stage
deck runs at 3.3 V. Figures at tt from the same `.ci/run`:

| Figure | Fast mode | Slow mode |
|---|---|---|
| Static turn-on threshold Von (sweep at 1 mV/ns, slow mode 0.07 mV/ns) | -24.5 mV | -33.5 mV |
| Static turn-off threshold Voff | 65.6 mV | 69.3 mV |
| Turn-on time, terminal at 0.15 V/ns (slow mode 13.56 times slower) | 3.35 ns | 20.7 ns |
| Turn-off lateness, drop falling at 0.09 V/ns after an 8 ns hold (slow mode likewise) | 1.60 ns | 24.0 ns |
| Idle current, both comparators and the bank | 3.5 uA | 1.7 uA |
| Charge of one switching cycle beyond the idle current | 5.57 pC | 14.1 pC |
| Rp, Rn, gate charge of one switch over 3.3 V | 16.6 Ohm, 10.0 Ohm, 1.77 pC | |

The comparator decks time their delays from the source of the terminal, so
their lateness reads higher than the fast bench's, which takes it from the
current zero (0.15 ns at tt).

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
draws the core first when build/rect_core.gds is missing, because the benches
simulate the drawn core. `make BENCH` runs any one bench at tt (fast, slow, slow_fast_mode,
slow_change, startup_fast, startup_slow, overdrive, clamp_loop, clamp_dc,
comparator, comparator_slow, pass_stage, model). `make layout` draws the core into
build/rect_core.gds and `make layout_png` redraws the picture above.
`make datasheet` redraws the datasheet's plots from build/signoff/abarect,
running the whole sign-off first when that folder holds none.
`make junctions` writes the start-up benches' junction list again from the
netlist, and `make crossings` runs each block's bench at the crossings of the
specification's ranges (outside CI, about 40 CPU-minutes in the range-crossings note's run). CI runs `.ci/run`,
which runs `make test`, `make layout` and then `signoff run` on every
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
| layout/ | the Magic script that draws the core |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the datasheet and its plot script, the design review table, the design notes, the layout picture and its script |
