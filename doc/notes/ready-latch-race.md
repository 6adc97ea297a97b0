# Ready latch cleared before the gate latch set

With the first logic the ready latch was cleared by the turn-off detector alone.
On the comparator bench the terminal ramps at 0.15 V/ns with the switch still
open, so the two detectors tripped within 0.1 ns of each other. The ready latch
cleared before the gate latch could set, and the switch never closed.

Cause: turn-off was armed by a drop above Voff whether or not the switch had
closed, against the plan's rule that arming follows closure.

Fix: the ready latch is cleared by the turn-off detector and the gate latch
together (RDY = not(B and G, or RDYB)).
