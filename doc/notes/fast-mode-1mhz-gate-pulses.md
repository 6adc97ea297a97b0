# Gate pulses at 1 MHz in fast mode

With the output stage at 12 um a side (XMD4N and XMD4P) and the driver at
4 um, the 1 MHz fast-mode bench on the schematic at tt did not settle
(`signoff sim signoff/abarect.toml slow_fast_mode --corner tt --schematic
--samples 0`). The calibration's peak wandered between 3.35 and 3.89 V, and
VOUT dropped by about 0.25 V in some periods, where one switch stayed open
through a whole half cycle and its terminal rose about 1 V above VOUT.

The same bench with only the latch devices restored to their earlier sizes
still did not settle. Its switch gates showed extra pulses below half of VOUT
in four of ten periods, each while the terminal sat 110 to 150 mV below VOUT,
so the pulses come with the smaller output stage and driver. We did not probe
the internal nodes, and the path of the pulse is not known.

Fix: the output stage went back up to 16 um (XMD4N) and 20 um (XMD4P) and the
driver to 6 um, with the smaller latch devices kept. The same bench then gave
exactly 2 gate edges per period for both switches, 91.2% PCE and 0.082% of
reverse charge at tt (89.8% and 0.062% for the circuit of commit 8f517ce).

The circuit of this note did not land (note on the hand-placed core).
