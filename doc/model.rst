.. ----------------------------------------------------------------------------
.. model.rst  Phase-domain model and its bench
.. ----------------------------------------------------------------------------

=====================
Phase-domain model
=====================

1. Design
=========

The model takes every parameter from schematic blocks simulated at the corner in hand.
benches/model_blocks.py runs the blocks through the header and netlist that signoff writes, applies
the band search of model/search.py to the measured tuning curves and comparator trips, and returns
the block figures at the lock point that the search picks as one record. benches/model_bench.py
evaluates the loop from that record. The open-loop gain is::

    T(s) = Icp/2pi * Z21(s) * 2pi Kvco/s * 1/N * exp(-s T_ref/2)

where Z21 comes from the lpf cell fitted by an AC run, with the oscillator's VCTRL load added to
C3. Icp is the pump's gain in the loop, its net charge a reference cycle per unit skew at the PFD
pins within 15 ps of the skew of zero charge (benches/pump_gain.py), not its DC current. It is
taken at the lock voltage in two modes: at code 8 (fallback) and at the code on which the trim
rests (trim), the code whose zero lies nearest the arbiter's turn read in the same deck. bw_mhz
is the unity-gain frequency of T and pm_deg the margin there, each the worse of the two modes
(bw_fallback_mhz, bw_trim_mhz, pm_fallback_deg and pm_trim_deg are printed beside them).
bw3db_mhz is the -3 dB frequency of T/(1+T) in each mode and is reported only.

The gain deck takes bias, refin, PFD, pump, DAC, cml2cmos, tspc_div4, refdiv, arbiter and lockwin
with the instance lines and wires of analog/pll.spice. REF enters the port from the kit's
sg13g2_buf_4 through 50 ohm with 100 ps edges, FB is tspc_div4's output on a 600 MHz CML clock, and
a source holds VCP, so the charge of a cycle is the integral of its current. Each skew holds for
two REF cycles, one CLK75 period, because the armed and the idle cycle differ by up to 0.8 fC, and
ten cycles at the coarse step lead in. A coarse run over -75 to +75 ps finds the zero, and a fine
run of 5 ps steps within 20 ps of it gives the gain. The trim code comes from at most three more
fine runs, each centred where a line through the zeros already measured puts the next code.

The output phase noise is the sum of four sources. The stated reference is shaped by N T/(1+T).
The pump noise is read by .noise with UP and DN both on at code 8 and scaled by T_D/T_ref. The
filter noise is read by .noise at VCTRL with the pump open. The free-running oscillator noise is
built from its impulse sensitivity function and from the noise currents that .noise gives at 16
bias points of one cycle. For the tail's noise near DC the mean of the kicked ISF is replaced by
the measured pushing, the frequency change per unit of steady current into CT, because that mean
is not resolved by the kicks. jitter_ps integrates the total from 10 kHz to 40 MHz. It is an estimate
from device noise, because ngspice has no periodic noise analysis, and the dividers and the output
buffer are not in it.

The phase noise is computed at the trim mode's gain, the mode in which the loop runs.

lock_us and trim_us come from model/closed_loop.py, which steps the controller of
model/sequencer.py around the Plant of model/time_domain.py through start-up, band search,
acquisition and trim, one reference cycle at a time, with the measured curves, reset pulse,
window, trips and leak. Its Icp is the in-loop gain at code 8, its mismatch puts the plant's zero
at code 8 where the gain deck reads it, and its arbiter turns where the gain deck's arbiter turns.
The DAC step stays the DC step of the pump deck.

2. Block Measurements
=====================

Each block is measured as listed in the following table. A measurement outside its budget stops
the bench with a message and no figures.

============== ================================================= ================================
Block          Run                                               Budget checked
============== ================================================= ================================
bias           EN step at full VDD, EN low for 100 ns, a 1 us    every output within 5 % by 640 ns,
               VDD ramp                                          20 uA +-20 %
lockwin        REF against FB skew on a 37.5 ps grid, each side  INWIN edge within 0.35 to 0.65 ns
lockwin        REF stopped after its third edge                  REFOK low within 25 ns
lockwin        REF 10 % slow for 30 cycles                       REFOK never low
wcomp          VCTRL ramp 0.1 to 1.0 V and back over 16 us       all four trips found
sarb           UP against DN skew on a 0.625 ps grid, +-10 ps    decision follows the first edge
vco, coil      visited bands at 0.25, 0.45, 0.65 and 0.85 V      curves rise, bands in order
vco, coil      twin copies at the lock voltage +-25 mV           Kvco and load positive
cp, dac        DC sweep of UP and DN, 16 codes, .noise           currents positive, DAC monotonic
pfd, cp        one cycle at zero skew, code 8                    reset pulse found
loop wiring    charge against skew at the lock voltage, code 8   one zero, gain 50 to 800 uA,
               and the trim code                                 trim code within a code of the
                                                                 arbiter's turn
vco, coil      20 charge kicks of 10 fC, one every 7 cycles,     every kick resolved, both pushed
               beside copies with 40 uA out of and into CT       copies oscillate
============== ================================================= ================================

Only the bands that the band search or the time-domain model visits are run, because no other
band enters a figure. Each skew search checks both ends of its span and then finds the grid interval
in which the decision changes. The lead side of the lock window is bisected, the lag side starts
from the lead's interval and the arbiter from zero skew, and each walks outwards from there. Both
give the bisection's interval for a decision that changes once, in two runs when the change lies
beside the start.

The loaded oscillator carries cml_div2 stage 1, outbuf with the ADC load and the top-level wires.
Its AC-coupled varactor bias settles with a time constant near 4 ns, so the tuning curves start
after 14 ns and hold each voltage for 5 ns. Kvco, the load, the ISF and the pushing are taken as
differences between copies in the same deck, which cancels that drift. The kicked copy shares its
deck with the two pushed copies, and the mean of their crossings serves as its unkicked twin,
because their pushing moves them apart by nearly equal and opposite amounts. The pushing is read
from the same copies at 30 ns, as in the lock point deck. The fit after a kick skips 3 cycles and
spans 4, so a kick every 7 cycles leaves that fit clear of the next kick.

Each deck saves only the vectors that the bench reads. A 6 ns cut of the lock point deck of the CI
run of commit fcd5cf5 at fast, run two at a time on an otherwise idle machine, took 18.8 s this way
against 22.5 s, with the same output to the last digit. The block decks take their steps from
benches/solver.py, and doc/convergence.rst compares the row figures with those on the earlier,
finer steps. The lockwin skew runs moved after that comparison from 10 ps to 20 ps (WINDOW_STEP).
On commit bb7bd52 with only that step changed, ``signoff sim signoff/pll.toml model --corner
tt,slow,fast -j 2`` printed every figure of the three corners to the last digit on either step.
The saving is a few seconds a corner. In the clean-clone CI run of commit 44be1e2, on the 20 ps
step, the bench took 173, 167 and 240 s at tt, slow and fast.
The oscillator decks run near the tank step whatever their maximum step, because trap's truncation
control holds the step there. With twice the tank step as its maximum, the lock
point deck at tt took 7650 time points against 7674 (a scratch run on commit 950c4bd, in which that
deck differed only in its maximum step). The tuning and lock point runs are therefore set by their
simulated time alone.

3. Results
==========

The figures below come from the model bench in the clean-clone CI run of commit 4bbcc50
(2026-12-23, 8 cores, up to eight runs sharing them).

The loop figures at the three corners are listed in the following table.

======================== ========= ========= ========= =========
Figure                   tt        slow      fast      Unit
======================== ========= ========= ========= =========
band                     4         5         2
lock_vctrl_v             0.4385    0.7692    0.4550    V
kvco_mhz_per_v           263.8     241.2     270.1     MHz/V
vctrl_load_ff            880       542       979       fF
icp_ua (DC)              141.72    123.91    168.61    uA
gain_code8_ua            273.0     255.2     305.3     uA
zero_code8_ps            -4.89     -16.19    -2.73     ps
arbiter_turn_ps          1.29      3.99      2.61      ps
trim_code                6         2         6
gain_trim_ua             266.1     231.5     296.5     uA
reset_pulse_ps           152.7     202.4     113.7     ps
pm_fallback_deg          60.92     64.12     60.70     deg
pm_trim_deg              61.30     65.44     61.08     deg
bw_fallback_mhz          3.276     3.198     3.362     MHz
bw_trim_mhz              3.202     2.923     3.274     MHz
bw3db_fallback_mhz       5.539     5.255     5.678     MHz
jitter_ps                0.4014    0.4345    0.7911    ps
lock_us                  4.480     6.187     7.893     us
trim_us                  3.413     7.253     3.413     us
window_lead_ns           0.481     0.631     0.369     ns
refok_fall_ns            20.47     20.90     20.27     ns
wall_s                   551       554       654       s
======================== ========= ========= ========= =========

bw_mhz and pm_deg are the fallback figures at every corner. The unity-gain frequency lies above
3 MHz at every corner, and the crossings, the filters tried and the cause are in
doc/failures/model-loop-bandwidth.md. Against the CI run of commit 44be1e2 (173, 167 and 240 s) the in-loop gain runs
add 378 to 414 s to each run, so the bench's limit is 40 minutes.

Note that the reset pulse at slow and at fast lies outside 120 to 200 ps, which the PFD's own row
judges, and that Icp at fast is 12 % above 150 uA, outside the pump's budget of +-10 %. lock_us is
set by the sequencer's counted waits, 128 cycles of CLK75 (1.707 us) for each band step of the
search, of which there are none at tt, one at slow and two at fast.

The time of each deck at fast, read from the file times of the run folder, is listed in the
following table for the CI run of commit fcd5cf5 (eight runs on the 8 cores) and for the run of
commit 5b4a2eb above. The tuning deck ran once for each of the three bands visited, and the isf
deck of commit 5b4a2eb holds the pushing copies.

============== ============= =============
Deck           fcd5cf5 (s)   5b4a2eb (s)
============== ============= =============
bias           9             14
lockwin        198           104
wcomp          18            14
sarb           21            36
tune           170           190
lockpoint      136           101
cycle          41            22
isf            302           256
push           179
oscnoise       14            13
others         3             4
total          1091          754
============== ============= =============

The tuning and lock point decks, whose steps are set by the tank, now take close to 40 % of the
run. The run at fast took 12.5 minutes on a busy machine, within the 15 minutes that were half of
the bench's limit then.

4. Sweep of Lock Points
=======================

``make model-sweep`` runs the model with the lock forced to every point of every band at 0.25 to
0.85 V in steps of 0.1 V, at every corner. Each band is one stepped run that holds each voltage for
10 ns. Kvco is the slope of the curve at the point, the load is the mean of the charge steps on
either side, and Icp is the DN current at that voltage, the DC current and not the in-loop gain
of section 1. The table of bandwidth and phase margin is
written to build/model-sweep/results.txt and a summary is printed.

The sweep at commit d266771 took 1429 s on one thread with the other cores busy and gave the
ranges in the following table, over the 56 points of each corner and over those between 4.70 and
4.90 GHz. The lpf cell fits to R1 9.91 kohm and C1 50.01 pF at tt.

====== ================= ================= ======================= =======================
Corner bw_mhz, all       pm_deg, all       bw_mhz, 4.70-4.90 GHz   pm_deg, 4.70-4.90 GHz
====== ================= ================= ======================= =======================
tt     1.60 to 2.03      65.3 to 69.3      1.83 to 2.02            65.9 to 69.1
slow   1.62 to 2.45      62.8 to 70.2      1.62 to 2.27            65.0 to 70.2
fast   1.66 to 2.18      64.2 to 67.9      1.78 to 2.17            64.5 to 67.7
====== ================= ================= ======================= =======================

Every point of every corner lies within 1.2 to 3.0 MHz and above 50 degrees, so the band search
may lock anywhere in the window without leaving the bandwidth and phase margin rows.

The oscillator's varactor bias divider was made twice as wide after this sweep
(doc/failures/vco-leak-bias-recovery.md), and the sweep has not been run on that cell.

5. Bias Fault
=============

tests/faults/bias_startup.patch removes the start-up device XMSU of the bias cell. With EN raised
at full VDD the outputs then stay near zero. The fault's entry names row bias_current_low of the
bias bench, which read 0 uA at tt and fast with the patch applied to a copy (``signoff sim
signoff/pll.toml bias``). The model bench stops on the dead bias as well and prints no figure.

6. Filter Fault
===============

tests/faults/lpf_c1_units.patch builds XC1 of the lpf cell from one cap_cmim unit instead of five.
C1 then falls from 50 pF to 10 pF, and the zero of R1 and C1 moves from 0.32 MHz to 1.6 MHz at tt,
close to the unity-gain frequency. The model bench fits the filter to an AC run of the lpf cell in
the netlist that it is given, so the fit follows the patch. The fault's entry names row
phase_margin.

The figures with and without the patch are listed in the following table. Every run was
``signoff sim signoff/pll.toml model --corner CORNER``, with the patch applied to a copy of commit
8f7fc75 and without it on commit eaa24fd. The circuit is the same on both commits apart from the
patch. Each run took 597 to 837 s on one thread.

====== ================ ============ ============ ================ ============ ============
Corner C1 fit, plain    pm_deg       bw_mhz       C1 fit, patched  pm_deg       bw_mhz
====== ================ ============ ============ ================ ============ ============
tt     50.01 pF         66.68        1.802        10.01 pF         38.01        2.027
slow   55.02 pF         69.71        1.782        11.01 pF         43.99        1.951
fast   45.01 pF         64.91        1.937        9.00 pF          34.22        2.241
====== ================ ============ ============ ================ ============ ============

The patched margin lies below the 50 degree limit at every corner, while the bandwidth stays
inside 1.2 to 3.0 MHz, so only row phase_margin fails.

In the clean-clone CI run of commit 4bbcc50, whose model bench takes the pump's in-loop gain,
the fault run fit C1 to 10.01, 11.01 and 9.00 pF at tt, slow and fast, and pm_deg read 42.21,
47.71 and 38.72 against 60.92, 64.12 and 60.70 without the patch, so row phase_margin fails at
every corner (514, 433 and 560 s on one thread).

The check was repeated on the bench's present steps with the patch applied to a copy of commit
5b4a2eb (``signoff sim signoff/pll.toml model --corner fast``, 816 s on a busy machine). C1 fit to
9.00 pF, pm_deg read 34.48 and bw_mhz 2.250, so row phase_margin still fails and no other model row
does.
