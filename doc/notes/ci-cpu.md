# CPU time of the sign-off run

Measured on `.ci/run` of commit c6cb43d on a clean clone with an empty HOME,
on 8 cores, with nothing else running. Each run is one ngspice thread, and its
time is taken from the run folder's first and last file times, so it includes
the post script and any wait for a core.

| Bench | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| fast (4 corners, 12 mismatch samples) | 16 | 109 | 1740 |
| startup_slow | 4 | 230 | 921 |
| overdrive (5.0 V) | 4 | 217 | 869 |
| slow_change (4 corners) | 4 | 208 | 832 |
| startup_fast | 4 | 183 | 731 |
| model (5 amplitudes at tt) | 5 | 144 | 721 |
| slow (4 corners, and 5.0 V at ss_cold) | 5 | 142 | 708 |
| slow_fast_mode | 4 | 164 | 657 |
| comparator | 4 | 36 | 144 |
| comparator_slow | 4 | 32 | 127 |
| clamp_loop | 4 | 0 | 1 |
| core_fast (signoff/rect_core.toml) | 4 | 154 | 616 |
| Total | | | 8067 (134 CPU-min) |

The planted fault of signoff/abarect.toml (its layout and netlist build, then
four comparator runs, 38 s of wall time) and the two of signoff/rect_core.toml
(LVS, 4 s) are not in the table.

The whole `.ci/run` took 21 minutes 15 seconds of wall time and 137.3 CPU
minutes (user and system time of `time` over the whole script, which also
counts `make test`, the drawing and the extraction). The SLOW-change rows run
at four corners on the shorter bench. The run of commit 09e5b87, which changes
only the layout script's wording and the model bench's .spiceinit lookup,
printed the same values.csv of both configurations in 21 minutes 21 seconds
and 140.5 CPU minutes.

The same machine has run at different speeds. The run of commit a5cf141 took
18 minutes 52 seconds and 115.5 CPU minutes; the run of commit 949d46a, which
changed only documents, printed the same figures in 24 minutes 36 seconds and
150.8 CPU minutes, about 30% longer in every bench; and the run of commit
b206a55, which had the SLOW-change rows at four corners but not the logic
clamps, took 23 minutes 40 seconds and 153.4 CPU minutes. The drawn
driver-polarity fault would add about 1,480 CPU seconds at the slower speed
(note on the driver-polarity fault).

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
