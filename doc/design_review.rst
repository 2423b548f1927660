.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=====================
PetiteSpurSynth review
=====================

1. Plan review
==============

The plan was read by reviewers who had no part in it. Each finding below gives the
failing case, its severity, the fix taken into the plan and the test or run that covers
it. A finding whose test or run is not built yet says so, and its row stands in
signoff/pending.

The findings are listed in the following table, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - R1
     - The trim's resume rule limit-cycles when the zero lies between two codes, a hop
       every 5 to 9 us with sidebands near 150 kHz.
     - High
     - Settle on the bracket, ignore blocks asking toward the code left, resume on four
       blocks asking away, eight quiet blocks settle, probe on entry and every 2^14 blocks.
     - tests/test_trim_rule.py runs the cases on the RTL and on model/trim_rule.py: zero
       at 10.3 LSB holds its code for 2000 blocks, zero at 8.05 LSB with 1 ps rms noise
       settles within 16 blocks, a drifting zero is followed. The model's 2 ms run past
       lock is not built yet.
   * - R2
     - The loop budget held only the spread of Kvco, so slow read 3.36 MHz and 44 deg and
       fast 1.14 MHz.
     - High
     - Budget Icp R1 Kvco, Kvco 220 to 285 MHz/V, filter R1 11 kohm, C1 40 pF, C2 0.6 pF,
       R2 5 kohm, C3 0.6 pF.
     - analog/lpf.spice holds these values. Rows bandwidth and phase_margin and the forced
       lock-point sweep need the model, which is not built yet.
   * - R3
     - The varactor loads VCTRL with more than the capacitance once budgeted for C3, so a
       model from the filter netlist alone reads too much margin.
     - Medium
     - The oscillator's VCTRL load is measured while it oscillates and added to C3.
     - The settle bench measures the load (vctrl_load_ff) and puts it on the fitted
       oscillator. It read 0.94 to 1.46 pF in the sign-off runs, well above the plan's
       range, and the lock run's undershoot points at the margin this costs. The model and
       row step_agreement are not built yet.
   * - R4
     - The trim bench judged the pump at a band and voltage where the chip never locks.
     - High
     - One search function (model/search.py) applied to each bench's own tuning curves,
       taken on the oscillator with its real loads.
     - The lock, cycles and settle benches measure the tuning points of all eight bands
       with the first divider stage, the output buffer into the ADC load and the top-level
       wires, and print the band and lock voltage. The trim bench and its comparison with
       the lock bench are not built yet.
   * - R5
     - One loop run could not show lock before its step and took about 80 minutes.
     - High
     - Separate runs of at most 30 minutes: lock, step, settle and cycles.
     - Benches lock (tt), settle and cycles (every corner) print their wall time. The lock
       run took 65 minutes for 0.9 us of loop time and is listed in signoff/pending. The step
       bench is not built yet.
   * - R6
     - Lock on transistors was checked at tt only.
     - High
     - Rows lock_corners, cycles_count and cycles_sign at every corner.
     - Benches settle and cycles at tt, slow and fast.
   * - R7
     - Band overlap was designed at its limit and fell to 24 % at slow.
     - Medium
     - Step at most 80 MHz at tt, span at least 140 MHz, unit MIM cells with unit switches.
     - benches/blocks/vco.sp prints each band's span, step and the overlap. The osc bench
       and row band_overlap are not built yet.
   * - R8
     - The DAC step was too coarse for 20 ps at slow.
     - High
     - LSB 2.5 % of Icp, T_D 120 to 200 ps, DNL under 0.25 LSB, PFD paths within 2 ps.
     - benches/blocks/cp.sp prints the DAC step and DNL, benches/blocks/pfd.sp the reset
       pulse and path mismatch. Row spe_trim needs the trim bench, not built yet.
   * - R9
     - A missing reference stopped CLK75 and left LOCK high while DN pulled VCTRL down.
     - High
     - REFOK from FB edges clears LOCK asynchronously.
     - benches/blocks/lockwin.sp stops REF and runs REF 10 % off FB. The logic bench case
       with REF stopped is not built yet.
   * - R10
     - A bias that starts only from a VDD ramp stays off when EN rises at full supply.
     - High
     - The bias bench steps EN at full VDD, drops it for 100 ns and raises it again.
     - benches/blocks/bias.sp at tt, slow and fast. The circuit fault without the start-up
       device and the model bench are not built yet.
   * - R11
     - A two-state logic bench cannot see an unknown output, and the rules had three
       copies.
     - Medium
     - cocotb on Icarus around model/, one copy of the rules.
     - model/trim_rule.py is checked cycle by cycle against rtl/trim.sv in Icarus, with a
       reset test that fails on X or Z. The cocotb bench, the band search in RTL and the
       logic fault are not built yet.
   * - R12
     - BAND and DAC had no stated sense, so a higher band could lower the frequency.
     - High
     - A set Bk removes a bank unit, a set Dk adds its source, ARB = 1 means REF led.
     - model/search.py refuses tuning curves whose bands do not rise in order. The lock
       bench stops unless the pump's net charge rises with every DAC code.
   * - R13
     - The first loop held the DAC at code 8, so the trim was absent from it.
     - High
     - The lock and settle runs include the arbiter, the DAC and the trim logic, with the
       DAC preset two codes off its settled code.
     - Benches lock and settle print the DAC code sequence.
   * - R14
     - An arbiter armed on alternate cycles could load UP and DN differently and put a
       spur at 75 MHz.
     - Medium
     - sarb loads UP and DN equally on every cycle.
     - benches/blocks/sarb.sp prints the charge drawn from UP and DN on armed and unarmed
       cycles. The 75 MHz spur of the trim bench is not built yet.

2. Second review
================

A second reading of the plan and the specification raised four cases. Each case that
held is entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - S1
     - A loop locked at -40 C warms to 125 C and VCTRL drifts to about 1.03 V. WHI is
       set but only acts after loss of lock, so the UP source sags and the trim saturates.
     - High
     - After the search, a WHI or WLO that persists in any state steps the band and
       re-enters ACQUIRE, clearing SAT.
     - The sequencer is not built yet. The rule and a temperature-drift case for the logic
       and model benches stand in signoff/pending.
   * - S2
     - A lock bench that starts inside the lock window and declares lock from INWIN can
       pass a dead loop.
     - High
     - Lock time is the time after which the phase error stays within 20 ps of its final
       value to the end of the run. The run must hold 64 such cycles, end below half its
       start error and end flat, so a drifting loop is not locked.
     - model/measure.py lock_time with tests/test_measure.py (a dead, drifting loop is
       refused). The settle bench starts 1 ns out, outside the window.
   * - S3
     - The lock window detector is never run on transistors at slow and fast.
     - Medium
     - Transistor lockwin and wcomp in the settle bench, and the model bench measures the
       window and REFOK at every corner.
     - The settle bench carries transistor lockwin and wcomp, prints INWIN, REFOK, WHI
       and WLO, and fails unless INWIN holds over the last 64 cycles. At slow it saw REFOK
       fall while the loop acquired (listed). The model bench is not built yet.
   * - S4
     - The model is compared with transistors at tt only, although the rows at slow and
       fast rest on it.
     - Medium
     - The settle bench compares its phase response with the model's at the same corner
       and fails beyond 20 % of the initial error.
     - The model is not built yet. The comparison stands in signoff/pending.

3. Review of the first transistor loop
======================================

The landed first loop was read as its netlists, benches and logs stood, with short runs of
single blocks and slices of the deck. Each finding below gives the failing case, its
severity, the fix and the test or run that covers it. A finding whose fix is not built yet
says so, and its item stands in signoff/pending.

The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - L1
     - The lock run undershot to -118 ps, because its XSPICE parts ran the deck at trtol 1
       while the free run that preset VCTRL ran at trtol 7, so the closed run started
       5.4 MHz fast.
     - High
     - One solver setting (benches/solver.py, trap, xtrtol 7, a step of a fiftieth of
       the oscillator cycle) for every loop deck, printed by each run. The lock preset
       comes from two free runs with the closed deck's parts (trim logic held in reset)
       and options, and the line through them sets the lock voltage.
     - Bench lock prints the preset run's frequency beside the closed run's first cycles
       and fails beyond 5e-5 (preset_mismatch_ppm). Row loop_lock.
   * - L2
     - The filter misses 50 deg at slow with the measured Kvco and varactor load, and no
       one filter holds 1.2 to 3.0 MHz over Kvco 173 to 356 MHz/V.
     - High
     - Kvco back within 220 to 285 MHz/V, the filter re-sized from the measured load, and
       a model sweep over every lock point.
     - Not built yet (listed). model/phase_domain.py gives the margin and bandwidth at the
       lock point, and bench lock prints them with the measured load (model_pm_deg,
       model_bw_mhz).
   * - L3
     - The lock run cost 65 min for 0.9 us.
     - High
     - xtrtol 7 and a step of a fiftieth of the cycle, DAC bits through 1 kohm from the
       bridge, only the bands the search visits measured, and a start below the lock
       voltage by the offset that model/phase_domain.py computes to cancel the slow mode,
       so a 0.70 us run holds 64 locked cycles. A leaner lockwin missed its window budget
       (doc/failures/lockwin-overlap-sample.md).
     - Bench lock prints its wall time. The run is still over 30 minutes on one thread
       (listed as lock-runtime).
   * - L4
     - At slow the pump loses current at both ends of the window (UP 137 uA at 0.85 V,
       DN 136 uA at 0.25 V).
     - High
     - Lower current density and switch drop, and a cp row over every code.
     - Not built yet (listed).
   * - L5
     - Band 0 at 0.25 V does not start at slow with I_VCO 20 % low and the real divider,
       and the divider bench drove stage 1 at 1.6 V where the tank gives 0.53 V.
     - High
     - A start-up row at every corner and band, benches on the real stage 1 and swing.
     - Not built yet (listed).
   * - L6
     - The varactor is inversion mode, and nothing in the project said so.
     - Low
     - The substitution is stated in README and the cell, with a run that shows the
       kit's svaricap stopping above 50 C.
     - Stated in README and analog/vco.spice. The svaricap run is not built yet
       (listed).
   * - L7
     - The divider tails mirror wide single fingers, so stage 1 draws 1.05 mA.
     - Medium
     - Tails of fingers equal to the diode's.
     - Not built yet (listed).
   * - L8
     - The PFD reset resistor sets only a fifth of T_D, and T_D spreads by 88 ps over the
       corners.
     - High
     - A delay dominated by a bias-fed current-starved stage or a dominant RC.
     - Not built yet (listed).
   * - L9
     - Figures came from earlier commits, scratch decks and unrun crossings, and the
       varactor load had three values.
     - Medium
     - Every figure from a bench in the project, naming its run.
     - README and signoff/pending give the sign-off run of each figure. The varactor load
       is the one printed by the loop benches (vctrl_load_ff).
   * - L10
     - d_cosim time reversals were ignored whatever their size, which turned a failed
       settle run into a met row.
     - High
     - The runner parses each reversal and fails above 1 ps, printing the count and the
       largest.
     - benches/ngspice.py check_reversals with tests/test_reversals.py. Benches lock and
       settle print cosim_reversals and cosim_reversal_max_ps.
   * - L11
     - CI installed only make, and the d_cosim library folder was a fixed path.
     - Medium
     - CI installs every Debian package it uses, and the folder is found beside ngspice.
     - .ci/run installs make and iverilog. benches/cosim.py finds the folder from the
       ngspice binary and fails when ivlng is missing.
   * - L12
     - The cycles bench judged the sign from nominal capacitors without the varactor load,
       and the zero-skew code and the rule that a zero charge counts as wrong had no test.
     - Medium
     - The measurements move into model/measure.py with known-answer tests and the
       measured load.
     - model/measure.py pump_charges, zero_skew_code and wrong_sign_cycles with
       tests/test_measure.py. Bench cycles takes each cycle's pump charge by the current
       law at VCP with the filter fitted at its corner. The varactor lies beyond R2, so
       its load drops out. Adding the measured load to C3 in the stored-charge sum
       instead turned late cycles negative at slow and fast while the pump still pushed
       UP charge.
   * - L13
     - lock_time accepted a final error under half the start, and INWIN and the trim
       state decided nothing in settle.
     - High
     - Settle fails unless INWIN holds for the last 64 cycles, the error ends near zero and
       the trim is neither saturated nor stepping.
     - Bench settle fails unless INWIN holds over the last 64 cycles, the trim is not
       saturated and its code is unchanged over them. The bound on the final error from
       the pump's static error is not built yet (listed).
   * - L14
     - The trim's zero moved by four codes with the solver setting alone.
     - High
     - A convergence study of the zero-skew deck and the in-loop trim, and every bench at
       the setting where the code stops moving.
     - Not built yet (listed). The zero-skew deck moved from code 9 to 12 at tt between a
       20 ps and a 50 ps step in this work, so it keeps 20 ps.
   * - L15
     - The settle run at tt took 40 min against its 40 minutes.
     - Medium
     - A shorter settle run.
     - Bench settle runs 4 us with a block length of 32 and prints its wall time.

4. Review of the revised loop plan
==================================

The revised loop plan was read once more, by recomputing its budgets. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - V1
     - The filter meets 1.2 to 3.0 MHz only as the open-loop unity-gain frequency, and its
       closed-loop -3 dB bandwidth is 1.84 to 3.94 MHz.
     - Low
     - Bandwidth is the unity-gain frequency, and the model prints the -3 dB figure beside
       it.
     - model/phase_domain.py margins gives the unity-gain frequency. The model bench and
       its -3 dB figure are not built yet (listed).
   * - V2
     - Icp +-10 % had no block budget, and at Icp 120 uA the unity-gain frequency is
       1.175 MHz.
     - High
     - Icp 150 uA +-10 % at every corner with the bias included, as a cp budget.
     - Not built yet (listed).
   * - V3
     - The solver rule covered only the oscillator decks, and the loop decks used 8 ps.
     - Medium
     - One solver setting for every transient deck from one shared place, printed by each
       run.
     - benches/solver.py sets every loop deck and prints its setting, and every run folder
       sets xtrtol 7. The block decks in benches/blocks keep their own steps (listed).
   * - V4
     - The DAC's upward range is thin, so a seed with over 5.3 % random mismatch saturates.
     - High
     - Random UP against DN mismatch within 3 % at 3 sigma as a pump budget.
     - Not built yet (listed).
