# CPU time of the sign-off run

Measured on `.ci/run` of commit d111df9 on a clean clone with an empty HOME,
on 8 cores. Each run is one ngspice thread, and its time is taken from the run
folder's first and last file times, so it includes the post script and any
wait for a core.

| Bench | Runs | Seconds a run | CPU seconds |
|---|---|---|---|
| fast (4 corners, 12 mismatch samples) | 16 | 228 | 3647 |
| slow (4 corners, and 5.0 V at ss_cold) | 5 | 609 | 3046 |
| startup_slow | 4 | 738 | 2952 |
| slow_change | 4 | 691 | 2766 |
| slow_fast_mode | 4 | 637 | 2549 |
| startup_fast | 4 | 360 | 1441 |
| overdrive (5.0 V) | 4 | 300 | 1201 |
| core_fast (signoff/rect_core.toml) | 4 | 233 | 933 |
| comparator_slow | 4 | 12 | 46 |
| comparator | 4 | 11 | 45 |
| clamp_loop | 4 | 0 | 1 |
| Total | | | 18625 (310 CPU-min) |

The whole `.ci/run` took 54 minutes of wall time: 45 minutes for the spec of
signoff/abarect.toml, 4.5 minutes for its planted fault and about 5 minutes
for signoff/rect_core.toml. That misses the 30 minutes that we aim for on 8
cores, and on 2 cores the run would take well over the 120 minutes that CI
allows.

Where the time went, against the first circuit's 66 CPU-min:

- The drawn core has about 2300 fF of extracted capacitance on its own nodes,
  and each run solves many more nodes than the schematic did.
- Every 1 MHz bench holds the step to 2 ns (slow-mode note), about 30% more.
- Four 1 MHz benches now run at every corner (slow, slow_fast_mode,
  slow_change, startup_slow), where the first circuit ran slow at tt.

The next steps are shorter measured runs once their settling is shown (the
slow benches run 120 periods after calibration), a coarser step outside the
edges, and a slow_change bench at fewer corners. Since this run the
driver_polarity fault moved to signoff/rect_core.toml, where LVS catches it in
seconds, so the 4.5 minutes of its fast run are gone.
