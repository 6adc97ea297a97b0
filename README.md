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

## Results

Every figure below is from the schematic (no layout is drawn yet), made by the
`signoff run signoff/abarect.toml` of CI on commit 14e0ed3, on a clean clone. The
value at typical (tt) comes first, then the worst over the four corners (tt,
ss_cold, ss_hot, ff_hot) or over the twelve mismatch samples where the row has
them. Rows that are not met stand in `signoff/pending` with their reasons.

| Row | Limit | tt | Worst (where) | Status |
|---|---|---|---|---|
| function_typ: fast-mode PCE, whole circuit | at least 65% | 84.2% | 84.2% (tt only) | met |
| pce_fast: fast-mode PCE, 13.56 MHz, 3.6 V peak | at least 65% | 84.2% | 82.1% (ss_hot) | met on the schematic |
| pce_fast_mismatch | at least 65% | | 84.2% (sample 10) | met on the schematic |
| vout_ratio_fast | at least 0.85 | 0.895 | 0.870 (ss_hot) | met on the schematic |
| vout_ratio_fast_mismatch | at least 0.85 | | 0.892 (sample 7) | met on the schematic |
| reverse_charge_fast | at most 3% | 30.5% | 30.5% (tt), 10.8% at best | missed |
| control_current_fast | at most 120 uA | 116.4 uA | (tt only) | met |
| pce_slow: slow-mode PCE, 1 MHz | at least 70% | not measured | | open, VOUT does not settle |
| startup_fast: 0 V to 90% of final | at most 8 us | 3.32 us | 3.58 us (ss_hot) | met |
| startup_slow | at most 40 us | not measured | | open, VOUT does not settle |
| forward_bias_fast | at most 0.3 V | 0.634 V | 0.730 V (ss_cold) | missed |
| forward_bias_slow | at most 0.3 V | not measured | | open, VOUT does not settle |
| clamp_stability: lowest phase margin, 20 uA to 5 mA | at least 45 deg | 71.1 deg | 67.9 deg (ss_cold) | met |
| model_agreement | at most 3 pp | not built | | open, no model yet |
| pce_fast_stretch (stretch) | at least 75% | 84.2% | 82.1% (ss_hot) | met |
| clamp_hold at 5.0 V peak (stretch) | at most 4.6 V | 4.64 V | 4.67 V (ss_cold) | missed |
| fast_mode_1mhz_opens (own row) | at least 2 edges | not measured | | open, VOUT does not settle |
| fast_mode_1mhz_no_chatter (own row) | at most 2 edges | not measured | | open, VOUT does not settle |

The own rows added later were run at tt alone, with `signoff sim`, and none
gives a value yet, because VOUT does not settle at 1 MHz in either mode. They
are slow_mode_opens and slow_mode_no_chatter (the slow bench's gate edges,
exactly two a period), and the three rows of the slow_change bench, which
raises SLOW part-way through a 1 MHz run in fast mode: slow_change_dip (the
lowest one-period mean of VOUT after the change, at least 0.9 of the settled
VOUT before it), slow_change_opens and slow_change_no_chatter (exactly two
gate edges a period once slow mode has settled).

Block benches at tt on the schematic of the same commit. Fast mode and the pass
stage were run with `make comparator` and `make pass_stage`. Slow mode was run
with the same comparator deck set to `.param slow = 1`, in plain ngspice with the
kit's tt models, because signoff sim has no switch for a deck parameter.

| Figure | Fast mode | Slow mode |
|---|---|---|
| Turn-on threshold Von (3.5 mV/ns sweep) | 2.6 mV | 104 mV |
| Turn-off threshold Voff (3.5 mV/ns sweep) | 97 mV | 35 mV |
| Turn-on delay at 0.15 V/ns (slow mode: 13.56 times slower slope) | 2.55 ns | 21 ns |
| Turn-off lateness at 0.09 V/ns (slow mode: likewise) | 1.46 ns | 5.3 ns |
| Idle comparator current, one side | 17.0 uA | 1.3 uA |
| Rp, Rn, gate charge of one switch over 3.3 V | 16.6 Ohm, 10.0 Ohm, 1.90 pC | |

The slow-mode thresholds on the sweep include the slow-mode delay, which is
about 75 mV of the sweep at 3.5 mV/ns.

## Commands

The tests, and the fast bench at typical (the main job while designing):

    make test
    make run

Both install the Python packages that they use before they run.
`make BENCH` runs any one bench at tt (fast, slow, slow_fast_mode,
slow_change, startup_fast, startup_slow, overdrive, clamp_loop, clamp_dc,
comparator, pass_stage), and `make junctions` writes the start-up benches'
junction list again from the netlist. CI runs `.ci/run`, which runs
`make test` and then `signoff run` on every configuration in `signoff/`.

## Tools

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of this
machine. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`
with its reason. `.ci/run` installs what it uses, apt packages too.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice decks, one a bench |
| measure/ | waveform measurement, run as each deck's post script |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the design review table and the design notes |
