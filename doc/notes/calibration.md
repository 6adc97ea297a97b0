# Bench calibration

Three faults were met while the benches learned to set their own EMF.

- A vector created inside a transient plot disappears after `reset`, so the
  secant step of the calibration read an empty vector. Vectors that live across
  passes are now created before the first analysis, and the start-up decks
  carry the calibrated final VOUT across `reset` in a shell variable.
- At 1 MHz the terminal peak rises faster than the EMF, because the tank is
  loaded only while a switch conducts. A plain proportional step overshot and
  oscillated. Each pass now steps by the slope of peak against EMF (log scale)
  measured from the passes so far.
- A tank that restarts from zero in each pass drags VOUT down for the first
  microsecond. At 13.56 MHz VOUT dips by about 0.35 V while the tank builds up,
  and then recovers with the output time constant of about 27 periods, so the
  first measured runs needed 140 periods to settle within the 0.1% that the
  measurement requires. Each pass now starts VOUT higher by the dip seen in the
  pass before (`lift`), and 80 periods settle. At 1 MHz VOUT falls far while the
  tank builds and settles within 35 periods on its own, so no lift is used. The
  overdrive bench uses none either, because a start above the clamp would set
  its VOUT maximum, and it runs 140 periods.

The passes used to end with a separate measured run from the calibrated state.
The last pass now is the measured run: the first pass is short and starts from
a guessed VOUT, every later pass has the measured length, and the loop ends on
a later pass within 0.4% of the target peak. The slope of peak against EMF is
taken only between passes of the same length, and each deck gives its own first
guess of the EMF (0.131 of the target at 13.56 MHz, 0.107 at 1 MHz). The fast
bench now simulates 130 periods where it took 240, and the slow bench 100 where
it took 300.

Two faults were met on the way. The first pass still ran at the deck's own
`.param amp`, because the calibration altered the EMF only after each pass, so
a 1 MHz deck started 22% high whatever its first guess. The calibration now
sets the EMF before the first pass, and the decks' `.param amp` is 0 with a
comment that the calibration sets it. The overdrive bench first used the lift
like the other 13.56 MHz decks; its record then started above the clamp, and
`vout_max_v` read 4.98 V. Without the lift its 80-period pass was not settled
(0.37% between the last two 20-period spans), so it runs 140 periods.

The passes are kept once, in `benches/calibrate.inc`, as bare control lines that
each deck includes inside its own `.control` block. We tried two ways:

- signoff writes the text of every file that a deck includes, found from the
  deck's folder, into the run deck in place of the `.include` line. It does so
  inside a `.control` block too, so the shared passes run as if written there.
- `source` of a control script (reached through the sourcepath that signoff
  sets to the project root) runs the script, but ngspice loads it as a new
  circuit, so the bench loses its own circuit. It is not used.
