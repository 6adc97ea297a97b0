# Switch current for the lateness figure

Five of the twelve mismatch samples of the first sign-off run gave no figures.
The fast bench used each terminal's current as its switch current. In the other
half cycle that current carries the NMOS return current, and its reversal at
the end of the opposite switch's conduction looked like a conduction of this
switch with no gate opening, so the measurement stopped.

A device current probe (`@m...[id]`) was tried and refused: ngspice reports
the magnitude of the drain current, so the reverse current after turn-off is
lost.

Fix: each terminal's current is masked to the half cycle in which that terminal
is the higher one, where its NMOS is off. The lateness measure also counts a
conduction whose gate never opens within half a period as half a period late,
so a switch stuck closed (the driver_polarity fault) gives a large figure
instead of no figures at all.
