# CPU time of the sign-off run

Measured on `.ci/run` of commit a5cf141, and again of commit 949d46a (which
changes only documents), each on a clean clone with an empty HOME, on 8 cores,
with nothing else running. The two runs printed the same figures; the second,
on the machine as it stood after a restart, took about 30% longer in every
bench. Each run is one ngspice thread, and its
time is taken from the run folder's first and last file times, so it includes
the post script and any wait for a core.

| Bench | Runs | Seconds a run, a5cf141 | CPU seconds, a5cf141 | Seconds a run, 949d46a | CPU seconds, 949d46a |
|---|---|---|---|---|---|
| fast (4 corners, 12 mismatch samples) | 16 | 102 | 1635 | 140 | 2238 |
| startup_slow | 4 | 202 | 810 | 237 | 949 |
| overdrive (5.0 V) | 4 | 174 | 695 | 222 | 888 |
| startup_fast | 4 | 165 | 658 | 214 | 856 |
| model (5 amplitudes at tt) | 5 | 127 | 637 | 142 | 710 |
| slow (4 corners, and 5.0 V at ss_cold) | 5 | 122 | 611 | 163 | 813 |
| slow_change (tt, ss_cold) | 2 | 275 | 550 | 366 | 731 |
| slow_fast_mode | 4 | 125 | 500 | 169 | 674 |
| comparator_slow | 4 | 29 | 117 | 34 | 137 |
| comparator | 4 | 27 | 108 | 36 | 145 |
| clamp_loop | 4 | 0 | 1 | 0 | 1 |
| core_fast (signoff/rect_core.toml) | 4 | 135 | 540 | 172 | 687 |
| Total | | | 6862 (114 CPU-min) | | 8829 (147 CPU-min) |

The planted fault of signoff/abarect.toml (its layout and netlist build, then
four comparator runs, 34 s of wall time) and the two of signoff/rect_core.toml
(LVS, 4 s) are not in the table.

The whole `.ci/run` took 18 minutes 52 seconds of wall time and 115.5 CPU
minutes (user and system time of `/usr/bin/time -v` over the whole script,
which also counts `make test`, the drawing and the extraction): 15.4 minutes
for the spec of signoff/abarect.toml and 2.4 minutes for the spec of
signoff/rect_core.toml. The run of commit 949d46a took 24 minutes 36 seconds
of wall time and 150.8 CPU minutes (user and system time of `time` over the
whole script), within the 30 minutes and 180 CPU minutes of the sign-off
budget, with 29 CPU minutes to spare on that machine.

The run before the core was redrawn in row pairs took 27 minutes (commit
22f1ddb). The redrawn core's extracted netlist has one transistor a finger,
391 against the schematic's 296, and the first clean-clone run on it (commit
43b3481) took 41 minutes and 257 CPU minutes. `make netlist` folds the
parallel fingers of each transistor into one instance with `nf`
(layout/fold_fingers.py, 223 instances), which simulates the same devices:
the fast bench at tt gave 83.441% against 83.443% of PCE and the same control
current and thresholds (start-up-stall and folded-netlist notes for the two
differences that it brought out). The fast bench at tt takes 78 s against 205 s.

The stage-2 run (commit d111df9) took 310 CPU-min and 54 minutes. Three
changes brought it down:

- The measured run is the calibration's last pass (calibration note). The fast
  bench simulates 130 periods where it took 240, the 1 MHz benches 100 where
  they took 300, and the start-up benches use their last pass as the steady
  state that the start-up must reach. The fast start-up runs 120 periods, which
  leaves VOUT within 0.34% of its final value at the worst corner, against the
  1% that the measurement needs.
- slow_change runs at tt and ss_cold only. ss_hot and ff_hot met its rows in
  the stage-2 run.
- The driver_polarity fault moved to signoff/rect_core.toml, where LVS catches
  it in seconds.

The model bench added 17 CPU-minutes, most of it the transistor fast run at each
amplitude.
