# Two bench faults found with the folded netlist

The benches simulate the extracted core with each transistor's fingers folded
into one instance with `nf` (`make netlist`, layout/fold_fingers.py). The
first clean-clone sign-off run on it (commit 573857d) met every row that had
been met except `model_agreement`, whose five runs gave no value. Both causes
were in the benches, not in the circuit.

## The model bench lost the kit's nf setting

Cause: the model bench runs its block decks itself and wrote a .spiceinit in
each run folder with `set num_threads=1` alone. ngspice reads a .spiceinit in
the working folder in place of the one that signoff gives it through
SPICE_USERINIT_DIR, which carries `set ngbehavior=hsa`. Without it the kit's
models take W of an `nf` device as one finger's width, so the slow unit's
reference (0.84 um in 2 fingers) fell outside its bin: "Vsat at current
temperature = -45537.8 is not positive" in every comparator run of the model
bench. The unfolded netlist had one finger a transistor and did not show it.

Fix: the model bench copies signoff's .spiceinit into each run folder, and
writes `set num_threads=1`, `set ngbehavior=hsa` and `set ng_nomodcheck` where
there is none (model/bench.py; two tests in tests/test_model.py).

## The comparator deck's operating point could start the gate latch set

Cause: with the fix above, the model bench's comparator run at 4.5 V read Von
as +241 mV, against -72.2 mV on the unfolded netlist (`signoff sim
signoff/abarect.toml model --corner tt --samples 0 --at vdd=4.5`). The deck
took its operating point with the terminal 0.1 V below VDDC, which at 4.5 V is
only about 30 mV below Von, and the operating point there came out with the
switch gate low. The first falling gate edge, which the deck reads as the
turn-on, was then missed, and the turn-on time had no value.

Fix: the operating point is taken with the terminal 0.3 V below VDDC, where
each latch has one state, and the terminal rises to 0.1 V below VDDC at
2 mV/ns before the sweep; every crossing is counted from just before the
sweep (benches/comparator.inc). Starting the terminal at ground instead reset
the latches too, but its 3.3 V step kicked NA and moved Voff at tt from
75.7 mV to 66.3 mV, so it was not kept.

On the folded drawn core (`signoff sim signoff/abarect.toml comparator
comparator_slow --corner tt,ss_cold,ss_hot,ff_hot --samples 0`), before and
after:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Von, fast mode, old start | -36.98 mV | -25.41 mV | -34.14 mV | -52.26 mV |
| Von, fast mode, new start | -36.42 mV | -25.28 mV | -32.31 mV | -50.39 mV |
| Voff, fast mode, old start | 75.72 mV | 90.63 mV | 71.74 mV | 65.43 mV |
| Voff, fast mode, new start | 75.72 mV | 90.63 mV | 71.49 mV | 65.94 mV |
| Von, slow mode, old start | -35.18 mV | -30.32 mV | -38.70 mV | -43.35 mV |
| Von, slow mode, new start | -34.88 mV | -30.40 mV | -38.25 mV | -42.59 mV |

The turn-on times, turn-off lateness, idle currents and edge charges are
unchanged to the printed digit. The model bench at 4.5 V then gave 1.47 points
of PCE error, as on the unfolded netlist. The old start's figures are those of
the run of commit 573857d.
