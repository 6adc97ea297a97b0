# CPU time of the sign-off run

Measured on `.ci/run` of commit b206a55 on a clean clone with an empty HOME,
on 8 cores, with nothing else running. Each run is one ngspice thread, and its
time is taken from the run folder's first and last file times, so it includes
the post script and any wait for a core.

| Bench | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| fast (4 corners, 12 mismatch samples) | 16 | 143 | 2293 |
| startup_slow | 4 | 258 | 1030 |
| startup_fast | 4 | 225 | 899 |
| overdrive (5.0 V) | 4 | 215 | 860 |
| slow (4 corners, and 5.0 V at ss_cold) | 5 | 162 | 811 |
| slow_change (4 corners) | 4 | 193 | 771 |
| model (5 amplitudes at tt) | 5 | 154 | 768 |
| slow_fast_mode | 4 | 150 | 602 |
| comparator_slow | 4 | 34 | 137 |
| comparator | 4 | 32 | 129 |
| clamp_loop | 4 | 0 | 2 |
| core_fast (signoff/rect_core.toml) | 4 | 177 | 710 |
| Total | | | 9012 (150 CPU-min) |

The planted fault of signoff/abarect.toml (its layout and netlist build, then
four comparator runs, 43 s of wall time) and the two of signoff/rect_core.toml
(LVS, 5 s) are not in the table.

The whole `.ci/run` took 23 minutes 40 seconds of wall time and 153.4 CPU
minutes (user and system time of `time` over the whole script, which also
counts `make test`, the drawing and the extraction). The SLOW-change rows now
run at four corners on the shorter bench, 771 CPU seconds against 731 for two
corners of the longer bench in the run of commit 949d46a.

The same machine has run at two speeds. The run of commit a5cf141 took
18 minutes 52 seconds and 115.5 CPU minutes; the run of commit 949d46a, which
changed only documents, printed the same figures in 24 minutes 36 seconds and
150.8 CPU minutes, about 30% longer in every bench. The run of commit b206a55
ran at the slower speed. The drawn driver-polarity fault would add about
1,480 CPU seconds at that speed (note on the driver-polarity fault).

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
- slow_change ran at tt and ss_cold only for a while. It runs at four corners
  again on the shorter bench of the SLOW-change bench note.
- The driver_polarity fault moved to signoff/rect_core.toml, where LVS catches
  it in seconds. A drawn version that a simulated row catches costs far more
  (note on the driver-polarity fault).

The model bench added 17 CPU-minutes, most of it the transistor fast run at each
amplitude.
