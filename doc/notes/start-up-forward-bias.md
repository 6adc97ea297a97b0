# Junction forward bias at start-up

`forward_bias_fast` (at most 0.3 V) is not met. The first start-up run at tt
gave 0.79 V. The largest excursions, in order:

| Junction | Excess | When |
|---|---|---|
| driver stage 2 output D2 over its n-well at VDDC | 0.79 V | 0.18 us |
| substrate over the AOI stack node G3 | 0.46 V | 3.3 us |
| AOI stack node G5 over VDDC | 0.45 V | 10 us, in steady state |
| substrate over the fast leg's reference node | 0.41 V | 0.24 us |
| substrate over a switch gate | 0.40 V | 0.3 us |
| sense output over the switch well | 0.38 V | 1.3 us |

Fix so far: the second driver stage's PMOS moved into the switch well, because
the switch gate drags D2 above VDDC through the output stage. The stack nodes
of the gate latch float between edges and are pushed past the rails by gate
coupling; they need reordering or keepers. The early excursions below ground
come from the terminals coupling into nodes that nothing holds while VDDC is
below a threshold.
