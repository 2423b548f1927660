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
       settles within 16 blocks, a drifting zero is followed. The logic bench (row
       logic_bench) repeats the three cases on rtl/pll_ctrl.sv around the time-domain
       loop. The model's 2 ms run past lock is not built.
   * - R2
     - The loop budget held only the spread of Kvco, so slow read 3.36 MHz and 44 deg and
       fast 1.14 MHz.
     - High
     - Budget Icp R1 Kvco, Kvco 220 to 285 MHz/V, filter R1 11 kohm, C1 40 pF, C2 0.6 pF,
       R2 5 kohm, C3 0.6 pF.
     - analog/lpf.spice holds the filter re-sized from the osc bench's measured load (R1
       10 kohm, C1 50 pF, C2 0.3 pF, R2 2.5 kohm, C3 0.3 pF). Rows bandwidth and
       phase_margin come from the model bench at every corner at the pump's in-loop gain,
       and make model-sweep runs the model at every oscillator point of every corner at
       the DC current (doc/model.rst).
   * - R3
     - The varactor loads VCTRL with more than the capacitance once budgeted for C3, so a
       model from the filter netlist alone reads too much margin.
     - Medium
     - The oscillator's VCTRL load is measured while it oscillates and added to C3.
     - The osc bench and the model bench measure the load (vctrl_load_ff, and the
       model's twin-oscillator figure), and the model bench prints the margin with and
       without it (pm_deg, pm_unloaded_deg). Row step_agreement compares the model with
       the whole transistor loop.
   * - R4
     - The trim bench judged the pump at a band and voltage where the chip never locks.
     - High
     - One search function (model/search.py) applied to each bench's own tuning curves,
       taken on the oscillator with its real loads.
     - The lock, cycles, settle, osc and trim benches measure the tuning points of all
       eight bands with the first divider stage, the output buffer into the ADC load and
       the top-level wires, and print the band and lock voltage the search picks. The
       comparison of the trim bench's lock point with the lock bench's is not built.
   * - R5
     - One loop run could not show lock before its step and took about 80 minutes.
     - High
     - Separate runs of at most 30 minutes: lock, step, settle and cycles.
     - Benches lock and step (tt), settle and cycles (every corner) print their wall
       time. In the clean-clone CI run of commit 44be1e2 they took 22, 17, 7 and 6
       minutes at most (doc/ci.rst).
   * - R6
     - Lock on transistors was checked at tt only.
     - High
     - Rows lock_corners, cycles_count and cycles_sign at every corner.
     - Benches settle and cycles at tt, slow and fast.
   * - R7
     - Band overlap was designed at its limit and fell to 24 % at slow.
     - Medium
     - Step at most 80 MHz at tt, span at least 140 MHz, unit MIM cells with unit switches.
     - Bench osc prints each band's step and span and the least overlap at every corner
       (row band_overlap).
   * - R8
     - The DAC step was too coarse for 20 ps at slow.
     - High
     - LSB 2.5 % of Icp, T_D 120 to 200 ps, DNL under 0.25 LSB, PFD paths within 2 ps.
     - Bench pump prints the DAC step and DNL at every corner (rows dac_monotonic and
       dac_dnl), bench pfd the reset pulse (row reset_pulse) and path mismatch, and
       bench trim the static error at the settled code over 8 samples (row spe_trim).
   * - R9
     - A missing reference stopped CLK75 and left LOCK high while DN pulled VCTRL down.
     - High
     - REFOK from FB edges clears LOCK asynchronously.
     - benches/blocks/lockwin.sp stops REF and runs REF 10 % off FB. The model bench
       fails at every corner unless REFOK falls within 25 ns of REF stopping and holds
       with REF 10 % slow, and the logic bench runs the case reference_stopped. Rows
       refok_fb_lead and refok_fb_lead_hot (bench lockwin) hold REFOK high with REF
       running and FB leading by 150 to 300 ps in the top level's loads.
   * - R10
     - A bias that starts only from a VDD ramp stays off when EN rises at full supply.
     - High
     - The bias bench steps EN at full VDD, drops it for 100 ns and raises it again.
     - Bench bias steps EN at full supply, drops it for 100 ns and raises it again, then
       applies a 1 us VDD ramp with EN tied high, at every corner (rows bias_current_low,
       bias_current_high and bias_start), and the model bench repeats the steps. The
       fault bias_startup (the bias without XMSU, a patch on a copy) fails row
       bias_current_low at tt and fast in `signoff sim` on a patched copy.
   * - R11
     - A two-state logic bench cannot see an unknown output, and the rules had three
       copies.
     - Medium
     - cocotb on Icarus around model/, one copy of the rules.
     - The logic bench (row logic_bench) runs cocotb on Icarus around
       model/time_domain.py, with reset_outputs_known and an X or Z check on every
       cycle. The fault logic_band_bit (an inverted band bit, a patch on a copy) fails
       the row.
   * - R12
     - BAND and DAC had no stated sense, so a higher band could lower the frequency.
     - High
     - A set Bk removes a bank unit, a set Dk adds its source, ARB = 1 means REF led.
     - model/search.py and the osc bench refuse tuning curves whose bands do not rise in
       order. The lock and trim benches stop unless the pump's UP current rises with
       every DAC code.
   * - R13
     - The first loop held the DAC at code 8, so the trim was absent from it.
     - High
     - The lock and settle runs include the arbiter, the DAC and the trim logic, with the
       DAC preset two codes off its settled code.
     - Benches lock and settle print the DAC code sequence. Settle presets the trim one
       code below the rest estimated from two sweeps of the pump's and the arbiter's
       zeros, and enables it 0.4 us after the first REF edge.
   * - R14
     - An arbiter armed on alternate cycles could load UP and DN differently and put a
       spur at 75 MHz.
     - Medium
     - sarb loads UP and DN equally on every cycle.
     - benches/blocks/sarb.sp prints the charge drawn from UP and DN on armed and
       unarmed cycles, and bench trim prints the 75 MHz spur in both modes over 8
       samples.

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
     - Fixed in rtl/pll_ctrl.sv. The logic bench runs temperature_drift_warming and
       temperature_drift_cooling, and tests/test_time_domain.py checks the Python
       controller with and without the rule. The model bench has no drift case (listed).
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
     - The settle bench carries transistor lockwin and wcomp and fails unless INWIN
       holds over the last 64 cycles. The model bench measures the window at every
       corner (rows lock_window_lead and lock_window_lag) and the REFOK response.
   * - S4
     - The model is compared with transistors at tt only, although the rows at slow and
       fast rest on it.
     - Medium
     - The settle bench compares its phase response with the model's at the same corner
       and fails beyond 20 % of the initial error.
     - The settle bench compares its phase response with the model's from the same start
       at every corner (row settle_model, limit 20 % of the start error). It reads 4.96
       % at tt and 11.80 % at slow, and at fast the settle run fails before the row is
       judged, so the row stands in signoff/pending.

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
     - Bench osc prints Kvco over the bands the search can use at every corner, and the
       filter is re-sized from its measured load. Kvco holds 239 to 288 MHz/V at tt, 200
       to 289 at slow and 244 to 303 at fast (clean-clone CI run of commit 6cdd70f), so
       the budget is missed at every corner after five attempts (budget-vco-kvco,
       doc/failures/vco-kvco.md). make model-sweep at commit d266771 put every
       oscillator point of every corner within 1.2 to 3.0 MHz and above 50 deg
       (doc/model.rst). It ran before the varactor bias divider was made stiffer and has
       not been run again (model-sweep-rerun in signoff/pending).
   * - L3
     - The lock run cost 65 min for 0.9 us.
     - High
     - xtrtol 7 and a step of a fiftieth of the cycle, DAC bits through 1 kohm from the
       bridge, only the bands the search visits measured, and a start below the lock
       voltage by the offset that model/phase_domain.py computes to cancel the slow mode,
       so a 0.65 us run holds 64 locked cycles after a lock as late as 0.22 us. The
       zero-skew deck runs codes 7 to 9 only. A leaner lockwin missed its window budget
       (doc/failures/lockwin-overlap-sample.md).
     - Bench lock prints its wall time, 1330 s in the clean-clone CI run of commit
       44be1e2 (doc/ci.rst).
   * - L4
     - At slow the pump loses current at both ends of the window (UP 137 uA at 0.85 V,
       DN 136 uA at 0.25 V).
     - High
     - Lower current density and switch drop, and a cp row over every code.
     - Bench pump at every corner: rows pump_flatness (every DAC code, and DN),
       dac_monotonic and dac_dnl. The pump misses pump_flatness (13.9 % at slow), after
       three attempts in doc/failures/cp-flatness.md and a cascoded pump that met it but
       moved the loop's static error (listed). make crossings runs benches/blocks/cp.sp
       at the crossings (doc/crossings.rst).
   * - L5
     - Band 0 at 0.25 V does not start at slow with I_VCO 20 % low and the real divider,
       and the divider bench drove stage 1 at 1.6 V where the tank gives 0.53 V.
     - High
     - A start-up row at every corner and band, benches on the real stage 1 and swing.
     - Row vco_startup (bench osc): every band at 0.25 and 0.85 V with I_VCO 16 uA and
       the real stage 1 and buffer loads, every corner. benches/blocks/divider.sp drives
       stage 1 from the loaded tank and from a source at the tank's smallest measured
       swing.
   * - L6
     - The varactor is inversion mode, and nothing in the project said so.
     - Low
     - The substitution is stated in README and the cell, with a run that shows the
       kit's svaricap stopping above 50 C.
     - Stated in README and analog/vco.spice. make svaricap runs a tank on the kit's
       svaricap at 27, 50, 75 and 125 C, and ngspice stops above 50 C.
   * - L7
     - The divider tails mirror wide single fingers, so stage 1 draws 1.05 mA.
     - Medium
     - Tails of fingers equal to the diode's.
     - Fixed in analog/cml_div2.spice and analog/cml2cmos.spice.
       benches/blocks/divider.sp prints each stage's current and swing, and make
       crossings runs it at the crossings (doc/crossings.rst).
   * - L8
     - The PFD reset resistor sets only a fifth of T_D, and T_D spreads by 88 ps over the
       corners.
     - High
     - A delay dominated by a bias-fed current-starved stage or a dominant RC.
     - Row reset_pulse (bench pfd, every corner) and the fault pfd_reset_delay (the
       reset resistor shorted, a patch on a copy). The PFD misses the row at fast (107.8
       ps). Thirteen attempts are recorded in doc/failures/pfd-reset-delay.md, and the
       two that met the row moved the loop's static error or cut the trim step, so the
       earlier cell stays (listed).
   * - L9
     - Figures came from earlier commits, scratch decks and unrun crossings, and the
       varactor load had three values.
     - Medium
     - Every figure from a bench in the project, naming its run.
     - README and signoff/pending give the run of each figure. The arbiter's random
       offset deck is benches/blocks/sarb_offset.sp with bench sarb (row
       arbiter_random_offset, 8 samples, 1.017 ps, listed after twelve attempts in
       doc/failures/sarb-random-offset.md), and the crossings are make crossings
       (doc/crossings.rst).
   * - L10
     - d_cosim time reversals were ignored whatever their size, which turned a failed
       settle run into a met row.
     - High
     - The runner parses each reversal and fails above 1 ps, printing the count and the
       largest.
     - benches/ngspice.py check_reversals with tests/test_reversals.py. Benches lock and
       settle print cosim_reversals and cosim_reversal_max_ps. Settle gives d_cosim a 1
       ns delay, longer than any step of its deck, which removed the reversal at fast
       (doc/failures/cosim-time-reversal.md), and printed no reversal at any corner in
       signoff sim on commit e75f42a.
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
       saturated, its code is unchanged over them and the final error lies within the
       lock band plus the static error that the pump explains (model/measure.py
       within_lock_band). Settle presets the trim one code below the rest estimated from
       two sweeps and enables it 0.4 us after the first REF edge. With the six-unit DAC
       it passes at tt and slow and fails at fast, where the trim still steps in the
       last 64 cycles (lock_corners and settle_model in signoff/pending,
       doc/failures/settle-trim-stepping.md).
   * - L14
     - The trim's zero moved by four codes with the solver setting alone.
     - High
     - A convergence study of the zero-skew deck and the in-loop trim, and every bench at
       the setting where the code stops moving.
     - make convergence (doc/convergence.rst, commit 0797210) ran the zero-skew deck and
       the trim bench at tt, and both held code and static error over trtol, edge step,
       window and reltol, so the trim and zero-skew decks take that setting
       (benches/solver.py EDGE). Bench leak measures the leak into VCTRL at the lock
       voltage at every corner (row vctrl_leak, met at 23.1, 4.0 and 54.1 nA after the
       varactor bias divider was made stiffer, doc/failures/vco-leak-bias-recovery.md),
       and make offset measures the pump's and the arbiter's zeros in the loop's loads
       (doc/failures/trim-loop-code.md).
   * - L15
     - The settle run at tt took 40 min against its 40 minutes.
     - Medium
     - A shorter settle run.
     - Bench settle runs 1.8 us in trim blocks of 8 and prints its wall time (939, 989
       and 1063 s at tt, slow and fast in signoff sim on commit e75f42a, with eleven
       simulations sharing eight cores).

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
     - The model bench prints bw3db_mhz beside bw_mhz at every corner.
   * - V2
     - Icp +-10 % had no block budget, and at Icp 120 uA the unity-gain frequency is
       1.175 MHz.
     - High
     - Icp 150 uA +-10 % at every corner with the bias included, as a cp budget.
     - Rows pump_current_up and pump_current_dn (bench pump with the bias cell, every
       corner) are met with the diode of 17 units and the widened DN reference: UP 140.7
       to 158.3 uA and DN 141.0 to 161.0 uA (doc/failures/cp-current-centre.md). The
       spread over mismatch samples is listed (budget-icp-bias-mismatch).
   * - V3
     - The solver rule covered only the oscillator decks, and the loop decks used 8 ps.
     - Medium
     - One solver setting for every transient deck from one shared place, printed by each
       run.
     - benches/solver.py sets every loop deck and prints its setting, and the block
       decks include solver.spice written from it. benches/blocks/vco.sp and cp.sp keep
       their own steps (listed).
   * - V4
     - The DAC's upward range is thin, so a seed with over 5.3 % random mismatch saturates.
     - High
     - Random UP against DN mismatch within 3 % at 3 sigma as a pump budget.
     - Row pump_mismatch, 3 sigma over 8 samples at tt, is met (-1.85 to +1.04 %). The
       trim DAC's LSB is six source units, so every mismatch sample at slow settles
       inside its range (doc/failures/trim-dac-range.md, review-dac-step in
       signoff/pending).

5. Review of the corners
========================

The landed loop with its logic, model and corners was read as its netlists, benches, logs
and documents stood, with short runs of the divider stages at the crossings on the bias
cell's currents, of the offset bench at slow with FB from the divider and from a bench
driver, of the trim bench on unused mismatch samples at slow and of the logic bench on
copies of the RTL with one change each. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - K1
     - The divider chain gives no FB at ss, 1.14 V, -40 C with wcs passives on the bias
       cell's 12.1 uA. The clock gates were biased by I R through XRSH, so the tail fell
       into triode as the current dropped.
     - High
     - The clock common mode of stage 1 comes from a switch replica on the tail's diode.
       Stages 2 and 3 are DC coupled in a cell of their own (cml_div2_dc), and stage 3 is
       sized for 1.2 GHz.
     - Row divider_count_low_supply (bench divider, the loaded tank and the whole chain on
       the bias cell at band 7 and 0.85 V and at band 0 and 0.25 V, at 1.14 V and -40 and
       125 C at every corner). The divider deck divides by 32 at every crossing in the
       make crossings run of commit 193b294 (doc/crossings.rst).
   * - K2
     - The crossing decks fed the divider and the pump from an ideal 20 uA, so the table
       showed a failure that the chip does not have and hid one that it has.
     - High
     - Every crossing deck takes its currents from a bias cell instance at that crossing,
       and the oscillator deck and the model run at the crossings too.
     - make crossings (benches/crossings.py). tests/test_crossings.py refuses a deck with
       an ideal 20 uA source and a deck whose bias cell is missing. doc/crossings.rst is
       the run of commit 193b294, where the model gives 64.8 to 69.7 deg and 1.45 to 2.18
       MHz at the four crossings. The blocks that miss there stand in signoff/pending
       (crossing-vco, crossing-wcomp, crossing-cp, crossing-lockwin-window, crossing-pfd).
   * - K3
     - The beta multiplier's outputs follow 1/(mu Cox R^2), 12.1 to 30.2 uA over the
       crossings, so Icp spans about 81 to 212 uA and the loop 0.88 to 3.5 MHz.
     - High
     - A Banba bandgap on pnpMPA holds a bandgap voltage over rppd of R1's width, and
       every output is that V/R current. The beta multiplier biases the amplifier and the
       reference start-up.
     - Rows bias_current_low, bias_current_high, bias_reference and their _crossings
       rows (bench bias), and pump_icp_r1_up, pump_icp_r1_dn with their _crossings rows
       (bench pump, R1 measured in the same deck). Note in doc/failures/bias-bandgap-vr.md.
       The whole-loop decks hold the bias cell's own operating point at the run's corner
       for their operating point (doc/failures/bias-hold-corner.md).
   * - K4
     - The model takes Icp as the pump's DC current, while the loop's charge per unit skew
       near the zero is about twice that.
     - High
     - The model takes Icp from the in-loop slope.
     - The model bench's Icp is the charge slope within 15 ps of the pump's zero in the top
       level's wiring, at code 8 and the trim code. Bandwidth then misses at every corner
       (listed, doc/failures/model-loop-bandwidth.md).
   * - K5
     - The trim bench takes FB from a bench driver, and the divider's edge moves both zeros
       by about -15 ps.
     - High
     - FB from tspc_div4 through an output stage equal to REF's driver, in the trim bench
       too.
     - Not built yet. The attempts on the trim bench are in
       doc/failures/trim-fb-edge.md (review-fb-edge in signoff/pending).
   * - K6
     - The pump switches on UPB and DN while the arbiter and lockwin load UP and DN, and the
       UP pair crosses break-before-make at slow.
     - High
     - Dedicated final drivers for each switch pair, buffered taps for the arbiter and
       lockwin, make-before-break on both pairs.
     - Not built yet. Two attempts are in doc/failures/pfd-switch-drive.md
       (review-switch-drive in signoff/pending).
   * - K7
     - Unused mismatch samples at slow give spe_trim up to +11.6 ps, and the sensing
       path's random zero has no budget.
     - High
     - A chopped arbiter, upsized PFD set paths, and a row on the in-loop zero at slow.
     - Not built yet. The pump-side work builds it (review-chopped-arbiter in
       signoff/pending).
   * - K8
     - reset_pulse, pump_flatness, pump_buffer_offset and arbiter_random_offset were
       refused only because of K6's coupling.
     - Medium
     - Meet them after K6.
     - Not built yet. The rows stand in signoff/pending with their figures.
   * - K9
     - A pending key covers a whole row, so a corner that passes can regress unseen.
     - Medium
     - Own rows for the corners that pass.
     - Rows reset_pulse_met_corners, lock_corners_met_corners and
       settle_model_met_corners hold tt and slow, and pump_current_up_met_corners and
       pump_current_dn_met_corners hold tt.
   * - K10
     - The lock run starts at the model's slow-mode offset and ends during the trim's walk,
       and settle's trim blocks of 8 step faster than the chip's 64.
     - High
     - Lock and settle start at their own sweep's rest, run the chip's block length and
       judge the code, INWIN and the final error.
     - Not built yet. The pump-side work builds it (review-lock-settle in
       signoff/pending).
   * - K11
     - No circuit fault moved a model row, the bias patch named a row that it does not
       fail, three RTL changes passed the logic bench, and its corner cases kept the
       earlier DAC step.
     - Medium
     - A C1 fault on the model, the bias patch's header corrected, logic cases with a
       drifting zero under arbiter noise and a REF dropout, corner cases from the DAC as
       built.
     - Faults lpf_c1_units (fails phase_margin), bias_startup, trim_dead_band,
       trim_resume_one_block and refok_acquire (fail logic_bench) in signoff/pll.toml.
       Logic cases drifting_zero_arbiter_noise and ref_dropout_refok (doc/logic.rst).

6. Review of the revised plan
=============================

The revised plan was read once more with the findings above, by a sweep of the loop's gain
over every combination of the stated spreads. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 32

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and where it stands
   * - W1
     - A chopped sign detector in one sum leaves a dead band as wide as its offset.
     - High
     - One sum for each CHOP phase, and the code nearest the mean of the two brackets.
     - Not built yet. The pump-side work builds it with the logic cases of +6 and -6 ps
       (review-chopped-arbiter in signoff/pending).
   * - W2
     - Two stacked 15 % tolerances on Icp R1 and on the slope span 2.7 to 1.
     - High
     - One 15 % on the in-loop product, and R1 11 kohm.
     - The DC product holds within 15 % of its tt value (rows pump_icp_r1_up and
       pump_icp_r1_dn and their _crossings rows). The in-loop product does not: the slope
       spans 164.6 to 305.5 uA over the corners and crossings (model bench, clean-clone CI run
       of commit 4bbcc50; doc/failures/model-loop-bandwidth.md).
   * - W3
     - No LSB of 2.5 to 5 % met both the range rule and 20 ps.
     - Medium
     - The mean of two brackets and an LSB of 4 to 5 %.
     - The DAC's LSB is 4.9 % of Icp at tt (bench pump, dac_lsb_pct). The bracket mean
       is not built yet (review-chopped-arbiter in signoff/pending).
   * - W4
     - No whole-loop run sees the trim act, and a late CHOP inversion walks the trim to
       SAT unseen.
     - High
     - The logic bench's arbiter model takes CHOP, a planted CHOP slip, and settle one
       code off its rest.
     - Not built yet. The pump-side work builds it (review-chopped-arbiter and
       review-lock-settle in signoff/pending).
   * - W5
     - A bare VBE reference moves +18 to -27 % over temperature.
     - High
     - A current-mode bandgap with its own start-up inside 640 ns.
     - Rows bias_reference and bias_reference_crossings (within 5 % of 702.0 mV at tt),
       bias_start, and the fault bias_startup, which removes the reference start-up.
