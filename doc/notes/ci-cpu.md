# CPU time of the sign-off run

Measured on `.ci/run` of commit 22f1ddb on a clean clone with an empty HOME,
on 8 cores. Each run is one ngspice thread, and its time is taken from the run
folder's first and last file times, so it includes the post script and any
wait for a core.

| Bench | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| fast (4 corners, 12 mismatch samples) | 16 | 138 | 2202 |
| startup_slow | 4 | 333 | 1332 |
| model (5 amplitudes at tt) | 5 | 206 | 1030 |
| startup_fast | 4 | 248 | 993 |
| slow (4 corners, and 5.0 V at ss_cold) | 5 | 194 | 970 |
| overdrive (5.0 V) | 4 | 234 | 936 |
| slow_change (tt, ss_cold) | 2 | 429 | 858 |
| slow_fast_mode | 4 | 198 | 792 |
| comparator_slow | 4 | 51 | 204 |
| comparator | 4 | 48 | 192 |
| clamp_loop | 4 | 0 | 1 |
| core_fast (signoff/rect_core.toml) | 4 | 104 | 414 |
| Total | | | 9924 (165 CPU-min) |

The planted fault of signoff/abarect.toml (four comparator runs, 48 s of wall
time) and the two of signoff/rect_core.toml (LVS) are not in the table.

The whole `.ci/run` took 27 minutes of wall time: 23.5 minutes for the spec of
signoff/abarect.toml, under a minute for its planted fault and about 2.5
minutes for signoff/rect_core.toml. On 2 cores the same CPU time would take
about 85 minutes, inside the 120 minutes that CI allows.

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
