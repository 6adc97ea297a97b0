# Sense reference kicked by the terminal

After the fast legs' sense devices grew to 10 and 20 um and their reference
shrank to a quarter of its density, the fast bench at ss_hot gave a VOUT ratio
of 0.807 (limit 0.85) and turned off 0.16 ns early. Probing the comparator in
that run showed the turn-on sense tripping only at a drop of 0.62 V and the
turn-off sense at 0.27 V.

Cause: the 30 um of sense gate (XMPA and XMPB of a leg) sits between NA and the
terminal, which swings 7 V peak to peak. The 5 x 10 um bypass (about 0.15 pF)
and a 3 uA reference could not hold NA, so each swing moved the thresholds by
hundreds of mV. The comparator bench did not show it, because its terminal
swung only 0.6 V around VDDC.

Fix:

- The leg's bypass XMCA is 40 x 5 um (about 0.6 pF), so NA moves by a few mV.
- The comparator bench now swings the terminal from ground, as the rectifier
  does, before each edge that it times.

With the fix the fast bench at ss_hot gave a VOUT ratio of 0.858 and 0.56%
reverse charge (schematic, `signoff sim` at ss_hot).
