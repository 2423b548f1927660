.. ----------------------------------------------------------------------------
.. ci.rst  Sign-off run time on the CI machine
.. ----------------------------------------------------------------------------

=====================
Sign-off run time
=====================

1. Run
======

The CI job (.ci/run) installs the tools, runs ``make test`` and then ``make signoff``, which is
``signoff run signoff/pll.toml -j 8``. Every bench run is one ngspice thread in its own folder,
and signoff spreads the runs of all benches over the 8 cores. The job stops after 120 minutes.
At its end it prints signoff/pending, the CPU minutes of every child process (``cpu_minutes``)
and the wall minutes of the job (``wall_minutes``).

Each bench must finish within its ``minutes`` in signoff/pll.toml, or its rows fail. The
project aims at half of that on one thread while the other cores are busy, because the CI
machine runs other jobs beside the sign-off.

signoff starts the runs in the order of the rows, so the osc, trim and model runs go first and
the lock and step benches, the longest, start after them. The fault runs start once every row
is judged. Each fault runs as its own sign-off on one core (``-j 1``), so the model runs of
lpf_c1_units come after the lock bench.

2. Runs of each bench
=====================

signoff runs a bench once for each corner of its rows, once more for each of the 8 mismatch
samples of a sampled row, once for each point of an ``at`` list, and once for each corner of a
row that a fault reruns. The runs of the CI run of commit 44be1e2, the same as in those of 2571054 and fcd5cf5, are listed
in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs of the rows
     - Fault runs
   * - trim
     - 24 (8 samples at each corner)
     - 0
   * - pump
     - 17 (3 corners, 8 samples at tt, 6 crossing points)
     - 0
   * - sarb
     - 11 (3 corners, 8 samples at tt)
     - 0
   * - bias
     - 9 (3 corners, 6 crossing points)
     - 1 (bias_startup, a command)
   * - divider
     - 6 (crossing points)
     - 0
   * - pfd
     - 3
     - 3 (pfd_reset_delay)
   * - model
     - 3
     - 3 (lpf_c1_units)
   * - osc, settle, cycles, leak
     - 3 each
     - 0
   * - logic
     - 1
     - 4 (logic_band_bit, trim_dead_band, trim_resume_one_block, refok_acquire)
   * - lock, step
     - 1 each (tt)
     - 0

3. Bench times
==============

The wall times below are each run's own ``wall_s`` figure in the clean-clone CI run of commit
44be1e2 (2026-12-22, 8 cores). Up to eight runs shared the cores until the lock bench ran with
the step bench alone. In the last 12 minutes of the run, simulations outside it were allowed up
to five cores. The times are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes allowed
     - Half (s)
     - Wall of its runs (s)
     - Over half
   * - lock
     - 100
     - 3000
     - 1330
     - no
   * - step
     - 80
     - 2400
     - 1017
     - no
   * - settle
     - 40
     - 1200
     - 336, 345, 419 (tt, slow, fast)
     - no
   * - cycles
     - 40
     - 1200
     - 301, 263, 389
     - no
   * - model
     - 30
     - 900
     - 173, 167, 240
     - no
   * - osc
     - 20
     - 600
     - 142, 122, 177
     - no
   * - trim
     - 20
     - 600
     - 86 to 172 (24 samples)
     - no
   * - divider
     - 20
     - 600
     - 91 to 112 (6 crossing points)
     - no
   * - leak
     - 10
     - 300
     - 79, 72, 100
     - no
   * - logic
     - 10
     - 300
     - 40
     - no
   * - pfd
     - 4
     - 120
     - 11, 12, 10
     - no
   * - bias
     - 4
     - 120
     - 9 to 11
     - no
   * - sarb
     - 2
     - 60
     - 11 to 14
     - no
   * - pump
     - 4
     - 120
     - 3.8 to 6.2
     - no

The CI run of commit 2571054 printed the same figures and took 2.2 to 2.6 times as long for
each bench (lock 3307 s, step 2479 s, model 446 s at tt) on the machine of that day, so the
lock and step benches then stood over half their minutes. The margin of this run covers a
machine about 2.2 times slower than this one.

Against the CI run of commit fcd5cf5 the osc bench simulates only the points that its rows and
the search need, on the bias cell's currents held from its operating point (doc/osc.rst). The
trim bench simulates a band's inner tuning points only where the search ends, and starts its
repeats at a code from the first run's node voltages (doc/trim.rst). The model bench runs its
ISF kicks and pushing copies in one deck at the tank step, with coarser block steps whose
figures were shown converged (doc/model.rst, doc/convergence.rst). Sections 5 and 6 give the
divider, leak, PFD, lock and step changes.

Every pump-side deck of the edge setting now has 1 Tohm from every node to ground, and a deck
whose operating point fails source stepping fails its bench (doc/failures/trim-operating-point.md).
In the run of commit fcd5cf5 seven trim decks had started from such a point without a message.

4. Whole sign-off
=================

The CI job of commit 44be1e2 took 39.7 minutes and 175.6 CPU minutes. Its course is listed in
the following table.

.. list-table::
   :header-rows: 1

   * - Phase
     - From (min)
     - To (min)
   * - set-up and make test
     - 0
     - 0.6
   * - osc, trim and model runs, which signoff starts ahead of the lock bench
     - 0.6
     - 7.4
   * - lock, with step and the other rows beside it until about 24 minutes
     - 7.4
     - 29.6
   * - fault runs (lpf_c1_units runs the model bench at its three corners, 587 s)
     - 29.6
     - 39.7

The lock bench sets the run's length, and the fault lpf_c1_units adds 10 minutes after it. A
2-core machine allows about 200 CPU minutes within the 120 minutes of a CI run, and this run
used 175.6. On 2 cores the runs would take about 88 minutes if they shared the cores evenly,
with the lock bench's 22 minutes inside that. The CI run of commit 2571054 took 96.5 minutes
and 421 CPU minutes for the same runs on a slower machine.

The CI job of commit 4bbcc50 (2026-12-23, 8 cores), in which the model bench first took the
pump's in-loop gain (benches/pump_gain.py) and ran at nine crossing points beside the three
corners, took 67.5 minutes and 349.7 CPU minutes. signoff judged the rows after 41.2 minutes
(2471 s) and the fault runs after 25.5 more (1531 s). The model runs took 517 to 719 s each
against 167 to 240 s before, and the lpf_c1_units fault ran the bench at its three corners on
one thread in 514, 433 and 560 s, so the fault runs now last about 25 minutes. The lock bench took
1688 s, the step bench 1313 s, the settle bench up to 559 s and the cycles bench up to 493 s.
Every run finished within half of its minutes; the model bench's limit rose from 30 to 40
minutes with the gain runs. A 2-core machine would need about 175 minutes of wall time for
these 350 CPU minutes, above the 120 minutes of a CI run.

5. Divider, leak and PFD benches
================================

These benches run 18 times in a sign-off (6 divider runs, 3 leak runs, and 3 pfd runs with 3
more for the fault pfd_reset_delay). Their decks simulate only the spans that their figures
read, and every figure that a row reads is unchanged within the bounds given in section 5.4.

5.1 Divider
-----------

The count starts at the first FB rise after 12 ns, where it started at the first rise after
16 ns. At 125 C the chain slips cycles while the tank builds up. In the CI run of commit
fcd5cf5 the last FB period short of 32 tank cycles ended at 12.55 ns (fast, 125 C, band 7), and
every later period held 32 cycles at all six points. A deck therefore counts four periods that
begin one FB period earlier, except band 0 at fast and 125 C, whose first rise after 12 ns is
the one after 16 ns. A run takes 6.9 to 14.4 % fewer time points (19,188 to 20,582 for both
decks against 21,267 to 23,904), and the FB edges moved by at most 0.13 ps.

A larger maximum step does not shorten the run, because the truncation error of the tank
already holds the step near 3.9 ps. The band 7 deck at fast, 1.14 V and -40 C took 9,615 time
points with an 8.33 ps maximum step against 9,608 with 4.17 ps.

5.2 Leak
--------

The band search simulates each tuning point only when the search needs it
(search.point_search, shared with the trim bench). A band that the search passes through is
simulated at its end voltages alone, and the band on which it ends at every voltage, so the
band and lock voltage are those of search.band_search on the full curves
(tests/test_point_search.py). In ``signoff sim signoff/pll.toml leak --corner tt,slow,fast`` on
commit 080a499 every printed figure equalled that of the CI run of commit 2571054, and the runs
took 153, 150 and 210 s beside five trim runs.
In the clean-clone CI run of commit e2acf0f the leak runs at tt and slow took 317 and 307 s, over the 300 s half of the bench's minutes,
beside the lock, step, settle, cycles and divider runs. The search now simulates all four
points of the band on which it ends, where the bisection before simulated two. In the CI run
of commit 44be1e2 they took 79 and 72 s.

The leakage run ends 5 oscillator cycles after the 200th rising edge instead of 20 cycles. The
time points before the end are unchanged, and every figure is identical. The window still
starts at 16 ns, because the figure holds the tail of the tank's start-up and follows the
window (doc/failures/vco-leak-bias-recovery.md).

5.3 PFD
-------

The deck takes an edge setting like that of the pump-side decks (doc/convergence.rst). It
places breakpoints every 4 ps around each REF source edge, with a 20 ps maximum step
elsewhere, in place of a 1 ps step throughout. The window holds the whole reset pulse, which
ends 540 ps after the REF source edge at slow. Section 7 gives the window of the present deck,
which takes FB from tspc_div4. The checks and times of sections 5.3 and 5.4 were made on the
deck before that change, whose window opened 80 ps ahead of the REF source edge and which took
about 4,280 time points in place of 15,876.

The setting was checked against the 1 ps step and against a finer edge setting at slow. The
1 ps row is the signoff sim run of commit 950c4bd, the bench row that of commit 3d4f9b9, and
the 2 ps row a scratch run of the bench's deck with that setting on the same header and
netlist. The figures of both measured cycles are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Setting
     - Reset pulse (ps)
     - REF to UP (ps)
     - FB to DN (ps)
     - Path mismatch (ps)
     - Time points
   * - 1 ps step throughout
     - 193.56, 194.35
     - 244.08, 244.54
     - 239.91, 239.94
     - 4.18, 4.60
     - 15,876
   * - edges 4 ps, -80 to 1000 ps (bench)
     - 193.56, 194.33
     - 244.05, 244.48
     - 239.88, 239.88
     - 4.17, 4.60
     - 4,283
   * - edges 2 ps, -80 to 1000 ps
     - 193.57, 194.33
     - 244.05, 244.48
     - 239.89, 239.89
     - 4.16, 4.59
     - 7,897

The fault pfd_reset_delay, applied to a scratch copy of commit 3d4f9b9, read a reset pulse of
116.81 and 117.39 ps at tt and 81.74 and 82.35 ps at fast, below the row's 120 ps, so the
fault is still caught.

5.4 Run times and figures
-------------------------

The runs before are those of the CI run of commit fcd5cf5, with up to eight runs on the 8
cores. The runs after are signoff sim runs of commit 3d4f9b9 on the shared 8-core machine, one
ngspice thread each, while other users' runs held the load average at 6 to 12. Where a run of
commit 950c4bd was made at the same load, its time is given as well. The runs at fast were
started together with the new ones, and those at tt followed them within 15 minutes. The wall
times are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Point
     - Before, CI (s)
     - Before, same load (s)
     - After (s)
   * - divider
     - tt, 1.14 V, -40 C
     - 327
     - not run
     - 278
   * - divider
     - tt, 1.14 V, 125 C
     - 276
     - not run
     - 258
   * - divider
     - slow, 1.14 V, -40 C
     - 297
     - not run
     - 352
   * - divider
     - slow, 1.14 V, 125 C
     - 260
     - not run
     - 355
   * - divider
     - fast, 1.14 V, -40 C
     - 355
     - 327
     - 288
   * - divider
     - fast, 1.14 V, 125 C
     - 287
     - not run
     - 263
   * - leak
     - tt
     - 221
     - 291
     - 228
   * - leak
     - slow
     - 229
     - not run
     - 225
   * - leak
     - fast
     - 331
     - 359
     - 252
   * - pfd
     - tt
     - 103
     - 129
     - 37
   * - pfd
     - slow
     - 106
     - not run
     - 29
   * - pfd
     - fast
     - 101
     - not run
     - 27
   * - pfd_reset_delay
     - tt, fast
     - 115, 131
     - not run
     - 37, 30

The runs before and after at fast took 294 and 255 CPU seconds (divider) and 345 and 241 CPU
seconds (leak), and the leak search there took 94 s against 189 s. The figures that the rows read are listed in the following table, with the largest
change of any other printed figure.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Before
     - After
     - Largest change
   * - divider
     - count_errors, six points
     - 0
     - 0
     - none, ratios 32.0000
   * - leak
     - leak_total_na, tt, slow, fast
     - 25.07, 0.65, 43.82
     - 25.07, 0.65, 43.82
     - none, every figure identical
   * - pfd
     - reset_pulse_ps, tt
     - 144.97, 145.46
     - 144.96, 145.45
     - 0.11 ps (REF to UP)
   * - pfd
     - reset_pulse_ps, slow
     - 193.56, 194.35
     - 193.56, 194.33
     - 0.06 ps (REF to UP, FB to DN)
   * - pfd
     - reset_pulse_ps, fast
     - 107.78, 108.28
     - 107.74, 108.25
     - 0.05 ps (FB to DN)

The reset pulse moved by at most 0.04 ps, and no PFD figure by more than 0.11 ps.

A divider run still takes about 20,000 time points at the tank's truncation step. The leak
bench's 59 ns leakage run takes 63 % of its time at fast and 84 % at tt, and its window cannot
move without moving the figure.

6. Whole-loop benches
=====================

The lock bench takes the zero-skew charge at codes 7 to 9 in one deck and widens the deck two
codes at a time only when the sign change lies outside them. Its closed run lasts 0.65 us from
the first REF edge. Lock came 0.173 us after that edge in the CI run of commit fcd5cf5, and
0.65 us still leaves the 64 locked cycles of the power figure after a lock as late as 0.22 us,
the model's own lock time. The lock rule is unchanged (within 20 ps of the final error for 64
cycles), and the bench prints the locked cycles to spare before the power window
(spare_cycles).

The step bench runs its closed loop for 0.36 us. The largest difference from the model falls
near 100 ns, and on the waveform of the CI run of commit fcd5cf5 every run length from 0.33 to
0.50 us moves the fitted lock point by less than 0.2 ps and step_error_pct by less than 0.1.
The pump-gain sweep keeps the span of the step's own phase error (-42 to +102 ps after its six
settling cycles) but walks 6 ps a cycle in 31 cycles instead of 3 ps in 56, which leaves five
points within 15 ps of the pump's zero. The figure follows the gain closely (1 % of gain moves
it by about 0.5), so the gain is still fitted over the whole span and not near the zero.

The free runs keep their 32 ns. The free-running frequency still moves by about 70 ppm between
the windows 16 to 24 ns and 24 to 32 ns, so a shorter run would move the preset by about 1 mV.

The decks of both benches took the times below in the CI run of commit fcd5cf5 and in the runs
``signoff sim signoff/pll.toml lock --corner tt`` and ``signoff sim signoff/pll.toml step
--corner tt`` of commit 0a55c46, made side by side while the machine's load average stood at 6
to 12 on its 8 cores.

.. list-table::
   :header-rows: 1

   * - Bench
     - Deck
     - fcd5cf5 (s)
     - 0a55c46 (s)
   * - lock
     - zero
     - 357
     - 69
   * - lock
     - free_search, free_start
     - 197, 212
     - 164, 175
   * - lock
     - closed run (lock)
     - 4262
     - 3933
   * - lock
     - whole bench (wall_s)
     - 5124
     - 4408
   * - step
     - free_search, free_start
     - 171, 193
     - 198, 199
   * - step
     - fb
     - 73
     - 83
   * - step
     - sweep_divider
     - 1001
     - 642
   * - step
     - closed run (step)
     - 3002
     - 1989
   * - step
     - whole bench (wall_s)
     - 4530
     - 3194

The figures of the two runs of commit 0a55c46 are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - fcd5cf5
     - 0a55c46
   * - lock.lock_us
     - 0.173
     - 0.173
   * - lock.power_mw
     - 14.28
     - 14.28
   * - step.step_error_pct
     - 5.06
     - 5.04

On the machine of the CI run of commit 2571054 neither bench reached half of its minutes. The
lock rule needs at least 0.60 us of closed run (0.173 us to lock and 64 cycles of 6.67 ns). In
the CI run of commit 44be1e2 the lock bench took 1330 s and the step bench 1017 s, within the
halves of 3000 and 2400 s.

7. REF input stage in the decks
===============================

From commit 95397a6 every deck that wires the PFD by hand passes REF through refin, as
analog/pll.spice does, so the PFD, the reference divider and the lock window take REFI with
the top level's 10 fF wire on each side of refin. FB reaches the PFD as listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Deck
     - FB
   * - pfd bench
     - tspc_div4 on a quarter-period clock
   * - offset sweep of the step bench
     - tspc_div4 on a quarter-period clock
   * - settle bench, and its offset sweeps
     - fitted oscillator and divider, ending in fb_driver
   * - zero-skew and pump-gain decks (lock, settle, zero-skew)
     - bench driver into fb_driver
   * - divider bench and block deck
     - the divider chain, with REF held low through 50 ohm into refin
   * - pfd block deck
     - bench driver into a second refin, with the port's wire at its input
   * - lock, cycles and step
     - analog/pll.spice

The fixture fb_driver (benches/fixtures/driver.spice) is tspc_div4's 2/1 um output driver
behind a stand-in for its Q2 node. Where REF and FB leave one source, the FB source starts
earlier by the skew that loop.pin_skew measures at the pins under the deck's own setting, and
the run prints it (pin_skew_ps).

The whole-loop decks read REF edges at REFI, and the delay that places the first REF edge
(ref_driver_delay) runs to REFI, so the start errors of 275 ps (lock) and 30 ps (cycles) still
stand at the PFD's pins. The delay grew from 73 ps to 175 ps at tt. The offset sweep places its
first REF edge from the delay to REFI that its FB run measures, in place of a fixed 72 ps.

The pfd bench places REF on an FB edge of the divider from a short run of the pins and every
cell that loads them (place.sp), and repeats its measuring deck, at most three times, until the
pins meet within 1 ps. Its window opens 400 ps ahead of each REF source edge, because the
divider's clock edge comes 147 ps (tt) to 202 ps (slow) ahead of the REF source edge that it
meets at the pins. A scratch run of the bench's deck with a 1 ps step throughout, on the same
header and netlist at tt and slow, moved no figure by more than 0.06 ps. In
``signoff sim signoff/pll.toml pfd --corner tt,slow,fast -j 1`` of commit cd40df0 one measuring
run sufficed at each corner, and the runs took 27, 27 and 28 s against 11, 12 and 10 s in the
CI run of commit 44be1e2, with the machine's load average near 9 on its 8 cores.
