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

Review of the drawn core
------------------------

The drawn core with its model was reviewed from its netlists, its layout
script, the extracted netlist and the waveforms of a clean-clone CI run (W1 to
W7). Two more readers then took the revised plan for the start-up holds, the
control-current and layout budgets and the load modulator (X1 to X7). The
repairs of W1, W2, W3, W5, W6, W7 and X5 were built and drawn, but the drawn
core that carried them missed ``vout_ratio_fast`` at ss_hot and was not kept
(note on the hand-placed core). They landed with the next drawing, which draws
the comparator in row pairs (review of the fourth-stage attempt below). The
shorter SLOW-change bench of W4 landed later. Figures are from the sign-off
run named in the README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - W1
     - ``control_current_fast`` 107.3 uA on the schematic and 139.5 uA on the
       drawn core, whose comparator nets run in long routed channels (about
       312 fF of wiring a side and 78 to 86 fF on each switch gate).
     - high
     - Tried: output stage 16 and 20 um and driver 6 um, smaller latch devices
       (90.3 uA on the schematic), and a hand drawing (123.8 uA with the cuts).
       The hand drawing carried 381 fF a side and turned off 1.83 ns late at
       ss_hot, so neither landed.
     - ``control_current_fast`` at tt: 100.66 uA on the core redrawn in row
       pairs with the fourth-stage cuts (control-current note). Done.
   * - W2
     - ``startup_fast`` at ss_cold: the sense outputs stay near a PMOS threshold
       while the well falls, 0.58 V forward.
     - high
     - Tried: a start-up signal START from the terminal peaks, released near
       1.4 V of VDDC, holding DON and DOFF at ground, and native clamps from
       the sense outputs to VDDC. Best 0.448 V fast and 0.363 V slow on the
       schematic at ss_cold, and built with the redrawn core.
     - ``forward_bias_fast`` and ``forward_bias_slow`` with their worst three
       junctions in the post logs; start-up note, attempts 0 to 8 and the
       holds on the redrawn core. The sense outputs now stand over their well
       only with the well's own lag. Open, in ``signoff/pending``.
   * - W3
     - ``startup_fast`` at ss_cold: GATEN coupled 0.56 V below ground while
       VDDC is below a threshold.
     - high
     - Tried: while START is high a 6 um NMOS ties each switch gate to VDDC,
       which kept the gates within 0.05 V of ground on the schematic. Built
       with the redrawn core.
     - the same rows and logs: no switch gate below ground among the worst
       three at any corner. Done for the gate; the rows stay open (W2).
   * - W4
     - The SLOW-change rows were narrowed to tt and ss_cold.
     - medium
     - A shorter bench: each pass after the first starts with a charged tank
       under ``uic``, raises SLOW 56 periods in and runs 50 periods more, and
       the last pass is the measured run (SLOW-change bench note).
     - ``slow_change_dip``, ``slow_change_opens`` and
       ``slow_change_no_chatter`` at tt, ss_cold, ss_hot and ff_hot on the
       drawn core. Done.
   * - W5
     - ``vout_ratio_fast`` at ss_hot had 0.005 of margin, which a start-up fix
       or a smaller output stage could spend.
     - medium
     - This is what stopped the hand drawing: it gave 0.844 to 0.8485 at
       ss_hot. The redrawn core keeps small sense nodes, MN at 250 um and an
       earlier turn-on (Y9).
     - ``vout_ratio_fast`` at ss_hot: 0.8674 on the redrawn core, 0.8760 at
       worst over the mismatch samples. Done.
   * - W6
     - ``driver_polarity`` patches the schematic only and is caught by LVS.
     - medium
     - Drawn as a slip of the schematic and the script alike: LVS matches and
       ``core_pce_fast`` catches it at 2.7 to 3.3%, but only with eight
       calibration passes, about 1,480 CPU seconds at four corners (note on
       the driver-polarity fault, commit 5f507b7 in the history). It is not
       applied, because the sign-off would then pass 30 minutes.
     - the fault's entry in signoff/rect_core.toml. Open.
   * - W7
     - The layout script is a 1,199-line general router, 216 by 188 um.
     - high
     - A hand-placed script with the comparator in row pairs: 817 lines,
       over the 700 or so planned, and 12,556 um2 (note on the hand-placed
       core).
     - DRC and LVS of signoff/rect_core.toml; ``rect_core.area_um2``. Done,
       with the script's length recorded as over its target.
   * - X1
     - A native start-up device conducts at zero gate voltage, so an unblocked
       clamp leaks into the switch gate or the sense outputs in steady state.
     - high
     - In the holds that were tried, every START path has a standard-threshold
       device gated by START, which sits at ground in steady state. The holds,
       clamps and keepers together cost 0.72 uA at tt on the schematic, over
       the 0.5 uA allowed, and moved Von and Voff by under 0.5 mV.
     - comparator decks and the fast bench at tt before and after (start-up
       note). Built with the redrawn core. XMUC, added for Y8, is a native
       with its gate at its source in steady state, but it passes only
       CHARGE's leakage, which the terminals supply, into START's pull-down.
       Open with W2.
   * - X2
     - ``mod_depth_slow`` at the ss corners with a 2 kOhm modulation resistor.
     - high
     - Size the resistor at the worst corner.
     - The load modulator is not built yet; it stands in ``signoff/pending``.
       Open.
   * - X3
     - A modulated peak below the input range lets the VOUT ratio fall under
       0.85.
     - high
     - The modulate benches calibrate the EMF with MOD high.
     - Not built yet (load modulator). Open.
   * - X4
     - CPU time with four SLOW-change runs, the driver fault on a simulated
       row and the modulator benches.
     - medium
     - A shorter SLOW-change bench (W4, not landed). The driver fault stays
       on LVS (W6), and the modulator is not built, so the sign-off adds
       nothing to the 165 CPU-min of the CPU note.
     - the CPU note's per-bench table. Open with W4.
   * - X5
     - The slow unit's reference and sense devices share no finger width.
     - low
     - 2 and 7 fingers of 0.42 um with wider loads (slow-unit load note),
       built and drawn in one row.
     - ``make comparator_slow``; ``voff_above_von_slow`` at every corner.
       Done.
   * - X6
     - The binding fast rows never see the modulator.
     - medium
     - The fast and slow benches carry the modulator once it is built.
     - Not built yet (load modulator). Open.
   * - X7
     - Two budget figures were wrong (references and inputs, wiring per net).
     - low
     - References and inputs at 8.5 uA; the wiring restated per net.
     - the per-net wiring table of the control-current note, for the router
       drawing and the hand drawing. Done.

Review of the fourth-stage attempt
----------------------------------

The fourth-stage circuit and its hand drawing were reviewed from the notes and
from trial runs on scratch copies (Y1 to Y10), and one more reader worked cases
by hand from the cells (Z1 to Z5), and a fourth investigation tried the
well-lag candidates (Y11, Y12). Figures are from the
clean-clone sign-off run of commit c6cb43d unless a row names another run;
the rows that the redrawn core covered first (Y1 to Y5, Y8 to Y10, Z3 and Z5)
keep the figures of the run of commit a5cf141, which this run repeats within
0.2% outside the start-up junctions.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - Y1
     - The hand drawing carried 381 fF of wiring a side on the toggling nets,
       most of it one metal2 riser per terminal to metal3 and metal4 tracks.
     - high
     - The comparator redrawn in row pairs: shared vertical poly gates, li1
       and metal1 local nets, metal1 tracks between the two parts, no metal3
       or metal4. 85.7 fF a side, DON 6.1 fF and DOFF 10.8 fF.
     - per-net table of the control-current note from ``signoff extract``;
       ``control_current_fast`` at tt (100.66 uA). Done.
   * - Y2
     - The 50 fF budget on each switch gate cannot be met, because the
       400 um switch and the pass stage alone hold about 42 fF.
     - medium
     - 55 fF on each gate, with the output stage at the gate bus and GATE on
       one metal2 run to the MP gate bar: 53.3 fF, 42 fF of it in the pass
       stage.
     - the same table. Done.
   * - Y3
     - The schematic simulated one 10 um sense finger where the drawing has
       1.25 um fingers, which moved both thresholds by about 44 mV.
     - high
     - Every matched device written with the drawn fingers (fast leg 1, 8 and
       16 fingers of 1.25 um, slow unit 2 and 7 of 0.42 um), and the fast
       leg's loads retuned on that schematic (DON load 1.45/12, DOFF load
       1.68/3.45).
     - comparator decks on the schematic and the drawn core side by side in
       the comparator-threshold note; ``voff_above_von_fast`` and
       ``voff_above_von_slow`` at every corner. Done.
   * - Y4
     - The decks' Von and Voff were called static, but a 1 mV/ns sweep
       includes the decision delay.
     - low
     - They are called thresholds at 1 mV/ns in the README, the decks and
       the threshold note.
     - reading the decks and the README. Done.
   * - Y5
     - D1 and G3 went 0.45 V below ground at ss_cold, because the keepers
       gated by B came too late.
     - high
     - XMKD1 and XMKG3 gated by DOFF.
     - ``forward_bias_fast`` and ``forward_bias_slow`` with their worst three
       junctions: neither node is among them at any corner (start-up note).
       Done.
   * - Y8
     - The START generator's drain passed its own well, 0.61 V at ff_hot in
       slow mode, because the charge diodes conduct backwards at zero bias.
     - high
     - The native diode XMUC from START to CHARGE lets START fall with
       CHARGE (Z5). Both start-up benches run at all four corners.
     - ``forward_bias_slow`` at ff_hot: 0.606 V before and 0.491 V after on
       the schematic, START no longer among the worst three (start-up note).
       Done; the slow row stays open on the well lag.
   * - Y9
     - The VOUT ratio at ss_hot had 0.005 of margin, almost all conduction
       drop.
     - medium
     - MN1 and MN2 at 250 um (+0.0018 on the schematic), a weaker fast-leg
       DON load for an earlier turn-on (+0.005), small sense nodes.
     - ``vout_ratio_fast`` at ss_hot, 0.8674 on the drawn core against the
       0.86 that the plan keeps. Done.
   * - Y10
     - The fourth stage built holds, cuts and a drawing at once and landed
       nothing.
     - medium
     - This stage lands the circuit and its drawing with every met row held;
       the fast bench ran at ss_hot and tt on the drawn core before anything
       was built on it, and the final CI ran alone.
     - the clean-clone CI run and its CPU note. Done.
   * - Y6
     - G went 0.34 V below ground at ss_cold in steady state on the schematic,
       because its three pull-downs turn off at once at turn-on.
     - high
     - Nothing was changed for it. On the drawn core G goes at most 0.193 V
       below ground at any corner in either mode.
     - ``forward_bias_fast`` and ``forward_bias_slow`` runs read by junction
       (start-up note, the drawn core's junctions read by window). Done on the
       drawn core.
   * - Y7
     - The switch well lags its terminal at start-up, 0.36 V in the first
       cycles and 0.31 to 0.37 V near the handover at ss_cold on the
       schematic.
     - high
     - Tried on the extracted core: XMB3 at 150/2 um (0.404 V near the
       handover at ss_cold, not drawn), a PMOS tie gated by the switch gate
       (drawn, then left out, because it moves the turn-off threshold and the
       comparator deck then read the turn-on reset as Voff), and a native
       diode from VOUT to the well, XMB5, which is built (start-up note).
     - ``forward_bias_fast`` and ``forward_bias_slow`` with the first cycles
       and the rest of the run read apart. Open: the handover lag is the
       worst junction of both rows, in ``signoff/pending``.
   * - Y11
     - The first-cycle lag is a capacitive divider with no path around it at
       an acceptable cost.
     - high
     - The analysis and the candidates' costs are in the start-up note. No new
       candidate came with an acceptable steady-state cost at ff_hot, so none
       was run.
     - the first-cycle window of the start-up runs: 0.385 V at ss_cold on the
       drawn core. Open, out of reach with today's devices.
   * - Y12
     - ARM stands 0.32 to 0.35 V over VDDC at 0.11 to 0.14 us at ss_cold.
     - medium
     - Native diodes from ARM (1/4 um) and G (0.42/4 um) to VDDC, drawn left
       of the logic rows. A hold gated by START would come too late, because
       START is 0.06 V at 0.10 us (start-up note, logic clamps).
     - the first-cycle window of ``startup_fast``: ARM 0.394 V and G 0.338 V
       at ss_cold before, 0.267 and 0.250 V with the clamps on the drawn core.
       Done for ARM and G; the rows stay open on the well lag.
   * - Z1
     - A PMOS from the terminal to its well gated by the opposite terminal
       conducts from VOUT into the terminal in every cycle.
     - high
     - Struck and not built. The tie that was drawn instead is gated by its
       own switch gate, which is low only while the switch conducts.
     - reading the cells; the tie's runs in the start-up note.
   * - Z2
     - A switch gate held at the well while START is high stops start-up.
     - high
     - Struck and not built.
     - reading the cells.
   * - Z4
     - The SLOW-change rows at four corners and the modulator benches press
       the 180 CPU-min budget.
     - medium
     - The shorter SLOW-change bench (charged tank, the change 56 periods
       into each pass): 192 to 231 s a run on the drawn core against 366 s,
       so four corners cost about 80 s more than two did (SLOW-change bench
       note). The modulator's benches are not built yet.
     - the CPU note's per-bench table of the sign-off run named in the
       README. Done for the SLOW-change rows.
   * - Z3
     - The DOFF-gated keepers sit 15 to 25 um from the sense cluster, and six
       PMOS stack nodes need an inner contact for their pull-downs.
     - medium
     - Both keepers side by side at the logic part's lower edge on one DOFF
       bar; every stack node that carries a pull-down or keeper is
       contacted.
     - DOFF 10.8 fF with its run to the keepers, against 18 fF. Done.
   * - Z5
     - START would be left out of this stage's drawing if it made any
       start-up figure worse.
     - medium
     - XMUC keeps START's drain below its well, so START, its holds and the
       keepers are drawn now.
     - both start-up benches at four corners on the drawn core: fast 0.337
       to 0.468 V, slow 0.337 to 0.482 V, against 0.579 V and 0.525 V for the
       shipped core (start-up note). START's pull-down XMUD went from
       0.42/20 to 0.42/6 um, because START lingered near 1.0 V on the drawn
       core at ff_hot and the fast start-up stalled at VOUT 1.18 V
       (start-up-stall note); ``startup_fast`` at ff_hot, 3.21 us. After the
       well diode XMB5 was added, the wiring table and the fast bench at
       ss_hot ran again on the drawn core: 53.3 fF on each switch gate and a
       VOUT ratio of 0.8674. Done.
   * - D1
     - The clamp was said to hold VOUT within the devices' rating, and the
       input range did not say that the rectifier runs.
     - low
     - README and datasheet corrected.
     - clamp_dc bench at four corners (clamp-hold note). Done.
