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

RESULTS_TABLE

## Commands

The tests and the sign-off, as CI runs them:

    python3 -m pytest -q tests && signoff run signoff/abarect.toml

The fast bench at typical, the main job while designing:

    make run

`make BENCH` runs any one bench at tt (fast, slow, slow_fast_mode, startup_fast,
startup_slow, overdrive, clamp_loop, clamp_dc, comparator, pass_stage), and
`make junctions` writes the start-up benches' junction list again from the
netlist.

## Tools

The project needs ngspice, the sky130A PDK under `$PDK_ROOT`, Python 3 with
numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of this
machine. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`
with its reason. `.ci/run` installs what it uses and runs the command above.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| benches/ | ngspice decks, one a bench |
| measure/ | waveform measurement, run as each deck's post script |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the design review table and the design notes |
