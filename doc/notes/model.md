# The behavioural model

The model (`model/`) solves one half period of the rectifier in steady state.
The coil's reactance is large against the rectifier, so the coil current is a
sinusoid and the terminals are one capacitor, the tuning plus the core's input,
that the coil current charges. A switch closes a turn-on delay after the
terminal passes VOUT + Von and carries (v - VOUT) / (Rp + Rn). It opens a
turn-off delay after its own drop, i Rp, has fallen to Voff. VOUT discharges
into the load and the control current between conductions. The coil current's
amplitude is set so that the terminal peak equals the bench's target, as the
benches calibrate their EMF.

Its parameters come from the block decks at the row's corner: Rp, Rn and the
switch's gate charge from `pass_stage`, and Von, Voff, the turn-on and turn-off
delays, the idle and closed-switch supply currents and the charge of one
switching cycle from `comparator`, which simulates the drawn core. The coil,
tuning and load are read from `benches/fast.sp` and `benches/slow.sp`.

## Agreement

The model bench (`make model`, five amplitudes at tt) gave these figures on
the drawn core, in the clean-clone sign-off run of commit a5cf141, on the core
redrawn in row pairs and its folded extracted netlist:

| Peak (V) | Model PCE (%) | Transistor PCE (%) | Error (pp) |
|---|---|---|---|
| 3.3 | 85.41 | 83.37 | 2.04 |
| 3.6 | 85.30 | 83.44 | 1.86 |
| 3.9 | 85.11 | 83.37 | 1.74 |
| 4.2 | 84.79 | 83.20 | 1.60 |
| 4.5 | 84.35 | 82.88 | 1.47 |

On the router drawing of commit 22f1ddb the model read 0.15 to 0.80 points
high; on the redrawn core it reads 1.47 to 2.04 points high, within the 3
points of `model_agreement`. The parts still disagree more than the sum. At
3.6 V the model's control current is 118.3 uA against 100.66 uA in the
transistor run, because the comparator deck's switching cycle draws more charge
than the rectifier's, and its reverse charge is 0.25% against 0.96%, and its
VOUT ratio 0.892 against 0.882. Why the redrawn core moved the model's error
from the first figure to the second was not examined.

## Failures on the way

- A first version drove the terminals from a sinusoidal voltage of the target
  peak. It put VOUT near 3.3 V at 3.6 V peak, against 3.13 V in the transistor
  run, and PCE 4.6 points high. In the transistor run the terminal rises 0.47 V
  above VOUT during the turn-on delay and the peak falls where the switch
  closes, which only a current-driven tank reproduces.
- The first current-driven version took the coil of the slow bench (10 uH) for
  both modes. The fast bench uses 1 uH with 135 pF, so its tank current is
  about ten times larger than first assumed. The model now reads each bench's
  own coil, tuning and load from its deck.
- With the comparator deck's schematic delays (2.58 ns turn-on) the model's
  VOUT was 0.11 V high. The decks now simulate the drawn core (note on the
  comparator decks).
- An ideal switch (1 mOhm) gave 100.24% PCE, because the switch current was
  taken from the solver's interpolated voltages, whose small difference it is.
  Charges and energies now ride along as states of the solver, and the ideal
  switch gives 99.999%.
- Doubling Rp lowers PCE by less than Rp times the integral of i squared
  predicts, because the terminal's overshoot is dumped through the switch with
  the energy C dV^2 / 2 whatever its resistance. The test of the conduction
  equation therefore closes the switch at VOUT, with no overshoot.
