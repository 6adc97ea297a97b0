Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
A second review of the plan found cases S1 and S2. Each row gives the failing
case, its severity, the fix and the run or test that covers it. Status is as of
the second circuit with the model. Figures are from the clean-clone run of
commit 22f1ddb named in the README, on the drawn core, unless a row names
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - Fast mode at tt. A turn-off offset sized on the unloaded sine slope sits
       above the switch drop (at most about 0.18 V), so the switch chatters.
     - high
     - Voff set by the turn-off sense load (about 96 mV). A ready latch arms
       turn-off only once the closed switch shows a drop above Voff.
     - fast bench ``gate_edges`` (2 per period at every corner and sample) and
       ``lateness_ns`` (0.15 ns at tt on the drawn core). The comparator decks
       print both thresholds and delays in each mode. Done (see V7 and V8).
   * - R2
     - Switch sizes from a wrong on-resistance give a 55 Ohm loop and a VOUT
       ratio near 0.855 at ss_hot.
     - high
     - MP 400 um and MN 200 um.
     - pass_stage bench at tt: Rp 16.6 Ohm, Rn 10.0 Ohm, gate charge 1.90 pC.
       ``vout_ratio_fast`` 0.871 at tt and 0.855 at ss_hot on the drawn core,
       after the faster AB inverter (VOUT ratio note).
   * - R3
     - CI CPU time over 120 minutes on 2 cores.
     - high
     - Warm-started calibration with short passes, faults on the one-run row
       ``function_typ``, CPU counted per run.
     - CPU seconds of each bench from the clean-clone run, in the CPU note:
       165 CPU-min and 27 minutes on 8 cores, about 85 minutes on 2. The
       measured run is the calibration's last pass. Done.
   * - R4
     - Junction forward bias at start-up: the low terminal below ground, a
       floating well, a switch gate coupled above VDDC.
     - high
     - Sense PMOS and the driver's output PMOS sit in the switch well. Native
       NMOS beside MN1 and MN2 and a native diode from each terminal to its
       well.
     - ``forward_bias_fast`` and ``forward_bias_slow``. A test holds the bench's
       junction list to every MOS device of abarect. Open: 0.58 V and 0.53 V at
       ss_cold on the drawn core (start-up note, four attempts).
   * - R5
     - Switch gates near ground at start-up drain VOUT into the grounded
       terminal once VOUT passes 1 V.
     - medium
     - The driver holds an idle switch gate at VDDC, so the switch starts as a
       diode to VOUT and never conducts backwards. This replaces the plan's
       weak pull toward the opposite terminal, which needs either a resistor
       that costs tens of uA or a time constant longer than the carrier period.
     - start-up benches print ``handover_v`` (0.56 to 1.2 V over the corners);
       ``startup_fast`` 3.5 us at worst, met.
   * - R6
     - Comparator current taken from the core's VOUT escapes the VDDC ammeter
       and counts as reverse charge.
     - high
     - Comparators and bank connect to VDDC only.
     - test that no comparator or bank device touches the core's VOUT.
       ``control_current_fast``: 107 uA on the schematic, 139.5 uA on the drawn
       core at tt (see V10).
   * - R7
     - Slow mode with loads switched alone moves the offset about 3.5 times.
     - medium
     - The bank switches whole legs (reference, sense and load) at the same
       density.
     - slow bench ``reverse_charge_pct`` (0.07% to 3.7% on the drawn core, the
       most at ss_hot) and
       ``pce_slow`` (89.5% at worst). The slow unit's sense devices and loads
       run at 3.6 times its reference density, so its current is about a
       thirteenth of the fast legs'. Done.
   * - R8
     - Delay follows mobility over temperature while a sized offset does not.
     - medium
     - Voff comes from the sense pair's current density and a triode load from
       the same supply.
     - ``reverse_charge_fast`` at every corner: 0.89% at worst on the drawn
       core. Done.
   * - R9
     - A stalled start-up or a stale calibration measure passes the benches.
     - medium
     - Final value from the deck's own calibrated steady state; the post script
       measures the input peak again and fails outside 1%.
     - measurement tests with a stalled start-up and a wrong-amplitude record,
       both of which must fail. Done.
   * - S1
     - A 1 MHz carrier in fast mode: the switch opens with current left, the
       terminal is still above the turn-on threshold, the switch recloses and
       turn-off is never armed again, so VOUT collapses.
     - high
     - After turn-off, turn-on waits until the terminal has fallen below VOUT
       (ready latch). The gate latch is reset whenever the terminal is below
       VOUT, armed or not.
     - ``slow_fast_mode`` bench (1 MHz, SLOW low) and its two rows at every
       corner; the ``slow_change`` bench raises SLOW during a 1 MHz run. Done.
   * - S2
     - The clamp stability row can pass at a clamp current where the loop is
       barely active.
     - medium
     - clamp_loop forces clamp currents from 20 uA to 5 mA, prints the lowest
       phase margin and fails if the 5 mA point has no crossover or the clamp
       does not carry the forced current.
     - ``clamp_stability``: lowest margin 71.1 deg at tt, 67.9 deg at ss_cold,
       met. Done.

Review of the first whole circuit
---------------------------------

The first whole circuit was reviewed from its netlists and from the waveforms of
a clean-clone CI run (V1 to V6), and a further reading of the revised plan found
V7 to V11. Figures are from the sign-off run named in the README unless a row
names another run. "Extracted" means the drawn core with its wiring
capacitance, "schematic" the netlists without it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - V1
     - Trapezoidal integration rings on the ammeter currents, so most of the
       reported reverse charge was ringing.
     - high
     - ``method=gear`` under [spice] in every configuration. The measurement
       fails a record whose current changes sign at ten or more successive
       samples.
     - ``tests/test_ringing.py`` on the ringing case in tests/cases, which
       fails as it must; a trapezoidal fast run was refused by the measurement.
       ``reverse_charge_fast`` at every corner and in the 12 samples. Done.
   * - V2
     - Slow mode: arming on the gate latch's set races the set after a late
       turn-on, so the switch reopens after 2 ns and stays open.
     - high
     - Turn-off is armed by CL (the switch gate past VDDC/2) together with B.
       The slow unit's Voff sits near 55 mV, below the drop that a late closure
       leaves. Every deck holds the time step to 2 ns, because a coarser step
       let the latches resolve inside one time point (slow-mode note).
     - slow bench ``gate_edges`` and ``gate_edges_min`` and the rows
       ``slow_mode_opens`` and ``slow_mode_no_chatter`` at every corner; the
       1 MHz fast-mode rows. Done. At 5.0 V, ss and -20 C, the schematic gives up
       to three edges a period; the drawn core gives two, which the row
       ``slow_mode_no_chatter_5v0`` holds (range crossings note).
   * - V3
     - Series-stack nodes float and pass the rails; switch gates, sense outputs
       and the first driver stage pass their junctions at start-up.
     - high
     - Each PMOS stack node has an NMOS that holds it at ground while the stack
       is off. The PMOS driving GX and BB and the driver sit in the switch well;
       the NA bypass has its body on VDDC. The start-up benches name their worst
       three junctions in the post log.
     - ``forward_bias_fast`` and ``forward_bias_slow``. The steady-state stack
       nodes are gone from the worst list; the first microsecond of start-up is
       not mended (four recorded attempts in the start-up note). Open.
   * - V4
     - The slow-mode comparator figures could not be repeated by any target.
     - medium
     - ``benches/comparator.sp`` and ``benches/comparator_slow.sp`` share
       ``benches/comparator.inc`` and differ in the SLOW level alone. Both
       simulate the drawn core (note on the comparator decks).
     - ``make comparator`` and ``make comparator_slow``; both run at every
       corner in the sign-off, and the model bench runs the fast one. Done.
   * - V5
     - The README's test command failed on a fresh machine without numpy,
       scipy or pytest.
     - medium
     - ``make test`` and ``make run`` install the packages first; the README
       gives those two commands and ``.ci/run`` calls ``make test``.
     - ``make test`` and ``make run`` in a clean clone with an empty HOME.
       Done.
   * - V6
     - The calibration block was written again in five decks.
     - low
     - ``benches/calibrate.inc``, included inside each deck's control block.
     - reading the decks; the calibration note says how signoff pastes the
       include. Done.
   * - V7
     - Reverse charge at ss_hot estimated at 3.2 to 5.2%.
     - high
     - The turn-off sense runs at four times the current from the terminal,
       not from VDDC, and the driver acts two stages after BB, ahead of the
       latch (turn-off lateness note).
     - ``reverse_charge_fast`` at every corner and in the 12 samples;
       ``lateness_ns`` printed by the fast bench. Done.
   * - V8
     - The turn-on sense resets the gate latch, so a conduction drop below the
       slow-mode Von opened the switch early.
     - high
     - Static Von below Voff in both modes by sizing (on the drawn core at tt,
       Von -24.5 mV and Voff 65.6 mV fast, -33.5 mV and 69.3 mV slow).
     - rows ``voff_above_von_fast`` and ``voff_above_von_slow`` at every
       corner, from the comparator decks. Done.
   * - V9
     - A timer from the bank's current outlasts the window in which the drop
       stays above Voff at 3.3 V and ss_cold.
     - medium
     - No timer: arming follows the switch gate itself.
     - fast bench at 3.3 V and -20 C (``signoff sim signoff/abarect.toml fast
       --corner ss_cold --at vdd=3.3``, schematic, commit 8b425ba's cells): two
       gate edges, lateness 0.00 ns, 0.54% reverse charge. The 1 MHz rows in
       both modes. Done.
   * - V10
     - Control current had 8.5 uA of margin, and the repairs as listed would
       spend 14 uA.
     - high
     - Speed from the driver path and from sense current drawn from the
       terminal; the fast legs' reference at a quarter of the sense density.
     - ``control_current_fast``: 107 uA at tt on the schematic, 139.5 uA on the
       drawn core, whose logic wiring adds about 30 uA; missed on the extracted
       core after four attempts (control-current note). Open.
   * - V11
     - Gear on a coarse step damps and detunes the tank.
     - low
     - Every calibration pass at period/200, with the step held to 2 ns at
       1 MHz. The measured run is the last pass, so it keeps the same step.
     - the post script's 1% check of the input peak; a test holds every
       calibration pass to period/100 or finer. Done.
