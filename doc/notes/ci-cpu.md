# CPU time of the sign-off run

Measured on the CI run of commit 14e0ed3 (`.ci/run` on a clean clone, 8 cores,
empty HOME). Each run is one ngspice thread, and its time is taken from the run
folder's first and last file times, so it includes the post script.

| Bench | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| fast (4 corners, 12 mismatch samples) | 16 | 83 | 1334 |
| slow | 4 | 154 | 617 |
| slow_fast_mode | 1 | 134 | 134 |
| startup_fast | 4 | 145 | 579 |
| startup_slow | 4 | 192 | 770 |
| overdrive (5.0 V) | 4 | 111 | 445 |
| clamp_loop | 4 | 1 | 4 |
| driver_polarity fault (function_typ at tt) | 1 | 93 | 93 |
| Total | | | 3976 (66 CPU-min) |

The whole `.ci/run` took 11.1 minutes of wall time and 66 minutes of user time.
On 2 cores we expect about 35 minutes, inside the 120 minute limit. The slow
benches run their calibration to four passes without settling, so they cost more
than they will once slow mode settles.

The slow_change bench came later. One run at tt took 182 s under `signoff sim`,
so its four corners add about 12 CPU-min and the total is near 78 CPU-min. On
2 cores that is about 41 minutes.
