# Comparator sense outputs swung to the terminal

The first comparator loaded each sense PMOS with an NMOS current sink mirrored
from the reference leg. Once the terminal passed the threshold, the sense output
rose all the way to RF (about 3.5 V), and it had to fall back to the squaring
inverter's threshold near 1 V before the switch could open. On the comparator
bench at tt the switch opened 5.0 ns after the terminal crossed VDDC, and the fast
bench showed about 3.5 ns of lateness with reverse current reaching 11 mA.

Cause: a current-source load has no gain limit, so the output rails and the sink
current alone discharges about 70 fF of sense node.

Fix: triode-resistor loads, as the plan had them. The sense output is then
proportional to sense current and stays near 1.5 V at the peak switch drop. The
sense and reference devices went to the minimum width (0.42 um by 0.5 um) at
1 uA a unit, which doubles the current density.
