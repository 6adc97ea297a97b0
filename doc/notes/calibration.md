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
  microsecond. The measured runs are long enough (140 periods at 13.56 MHz) for
  VOUT to settle within the 0.1% that the measurement requires.

The passes are kept once, in `benches/calibrate.inc`, as bare control lines that
each deck includes inside its own `.control` block. We tried two ways:

- signoff writes the text of every file that a deck includes, found from the
  deck's folder, into the run deck in place of the `.include` line. It does so
  inside a `.control` block too, so the shared passes run as if written there.
- `source` of a control script (reached through the sourcepath that signoff
  sets to the project root) runs the script, but ngspice loads it as a new
  circuit, so the bench loses its own circuit. It is not used.
