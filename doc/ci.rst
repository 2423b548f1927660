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

2. Runs of each bench
=====================

signoff runs a bench once for each corner of its rows (tt, slow and fast unless a row names
fewer), once more for each of the 8 mismatch samples of a sampled row, and once for each corner
of a row that a fault reruns. A bench that no corner bears on runs once. The runs are listed
in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner runs
     - Sample runs
     - Fault runs
     - Runs in CI
   * - trim
     - 0
     - 24 (8 at each corner)
     - 0
     - 24
   * - pump
     - 3
     - 8 (tt)
     - 0
     - 11
   * - sarb
     - 3
     - 8 (tt)
     - 0
     - 11
   * - bias
     - 3
     - 0
     - 3 (bias_startup)
     - 6
   * - pfd
     - 3
     - 0
     - 3 (pfd_reset_delay)
     - 6
   * - osc, model, settle, cycles, leak
     - 3 each
     - 0
     - 0
     - 3 each
   * - logic
     - 1
     - 0
     - 1 (logic_band_bit)
     - 2
   * - lock, step
     - 1 each (tt)
     - 0
     - 0
     - 1 each

The offset bench has no row and is not counted.

3. Bench times
==============

The wall times below are each bench's own ``wall_s`` figure at slow, the slowest corner, on
one thread while other jobs kept the machine busy (load average 6 to 11 on 8 cores, 1 to 5 for
the sarb, pfd and bias runs). Every run was made with
``signoff sim signoff/pll.toml BENCH --corner slow`` in the commit named, with ``--samples 0``
for pump, sarb, bias and pfd and ``-j 2`` for the 8 trim samples, except where the table names
another run. The lock and step
figures come from the clean-clone CI run of commit 6cdd70f on an idle machine at tt, their only
corner, so they are lower than a busy machine would give. A bench that this work did not change
was run once, and its figure stands in both columns. The times are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Minutes allowed
     - Half (s)
     - Before (s)
     - After (s)
     - Commit of the figure after
   * - trim
     - 20
     - 600
     - 482 (nominal devices)
     - 326 to 620 (8 samples), 580 (sample 1)
     - a824670, 4e9743d (sample 1)
   * - osc
     - 20
     - 600
     - 584
     - 391
     - 08c07f4
   * - model
     - 30
     - 900
     - 679
     - 679
     - 1e18dd7
   * - settle
     - 40
     - 1200
     - 1009
     - 1009
     - 1e18dd7
   * - cycles
     - 40
     - 1200
     - 643
     - 643
     - 1e18dd7
   * - leak
     - 10
     - 300
     - 160
     - 160
     - be1eaf9
   * - pfd
     - 4
     - 120
     - 61
     - 61
     - be1eaf9
   * - sarb
     - 2
     - 60
     - 20
     - 20
     - be1eaf9
   * - bias
     - 4
     - 120
     - 12
     - 12
     - be1eaf9
   * - pump
     - 4
     - 120
     - 1
     - 1
     - be1eaf9
   * - logic
     - 10
     - 300
     - 64
     - 64
     - 4e9743d (no corner)
   * - lock
     - 100
     - 3000
     - 2092
     - 2092
     - 6cdd70f (CI, tt)
   * - step
     - 80
     - 2400
     - 1713
     - 1713
     - 6cdd70f (CI, tt)

The trim figure before is ``python3 benches/trim.py --corner slow`` at commit be1eaf9 on nominal
devices, which walked eight codes (8 7 6 5 4 3 2 3). In the CI run of commit be1eaf9 beside other
jobs, trim did not finish slow sample 5 within its 20 minutes and osc did not finish at any
corner.

4. Trim walk
============

The trim walk starts at the farthest code known to ask the same way as code 8 (doc/trim.rst),
so it settles on the same code and judges the same figures while it simulates fewer codes. The
8 samples at slow of the run at commit a824670 are listed in the following table. Over the
samples the error at code 8 runs from -20.49 to -7.62 ps, the settled error from -3.28 to
+9.57 ps and the settled code from 1 to 6, the ranges of the clean-clone CI run of commit
6cdd70f, which walked every sample from code 8.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code sequence from code 8
     - Codes simulated
     - Codes a walk from code 8 simulates
     - Settled code
     - Wall (s)
   * - 1
     - 8 7 6 5 4 3 2 3
     - 8 7 6 5 4 3 2
     - 7
     - 3
     - 620
   * - 2
     - 8 7 6 5 6
     - 8 7 6 5
     - 4
     - 6
     - 326
   * - 3
     - 8 7 6 5 4 3 2 3
     - 8 4 3 2
     - 7
     - 3
     - 463
   * - 4
     - 8 7 6 5 4 3 4
     - 8 5 3 4
     - 6
     - 4
     - 373
   * - 5
     - 8 7 6 5 4 3 2 1 0 1
     - 8 4 2 1 0
     - 9
     - 1
     - 593
   * - 6
     - 8 7 6 5 4 3 4
     - 8 6 5 4 3
     - 6
     - 4
     - 457
   * - 7
     - 8 7 6 5 4 5
     - 8 6 5 4
     - 5
     - 5
     - 374
   * - 8
     - 8 7 6 5 4 3 2 3
     - 8 5 4 3 2
     - 7
     - 3
     - 400

Sample 1 still walks code by code, because its arbiter asks for less UP current up to an error
of +9.6 ps, where the prediction aims at zero error. A pump-side run takes 40 to 150 s, of which
a servo retry of three pairs takes about 60 s. At commit 4e9743d, where the servo starts from a
parabola through the three nearest codes, sample 1 took 580 s with the same codes and a settled
error of +9.60 ps, and sample 2 took 355 s with the same codes.

On nominal devices at slow (``python3 benches/trim.py --corner slow``) the walk from code 8 at
commit be1eaf9 simulated 7 codes in 482 s, and the walk at commit 4e9743d simulated 5 codes
(8 6 4 3 2) in 502 s with the same settled code 3 (+3.24 and +3.26 ps). The machine was busier
for the second run, where the identical code 8 run took 106 s against 80 s, and the first probe
needed a servo retry, because the UP-current sweep with the UP pulse width predicts about
5 ps a code where the runs give about 3.2 ps.

5. Whole sign-off
=================

The CPU time of the sign-off is the sum over the benches of their runs times their wall time
on one thread. Taking the slow figure for every corner gives an upper bound, because tt and fast
run faster. The estimate is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall a run (s)
     - CPU minutes
   * - trim
     - 24
     - 451 (mean of the 8 samples)
     - 180
   * - lock
     - 1
     - 2092
     - 35
   * - step
     - 1
     - 1713
     - 29
   * - osc
     - 3
     - 391
     - 20
   * - model
     - 3
     - 679
     - 34
   * - settle
     - 3
     - 1009
     - 50
   * - cycles
     - 3
     - 643
     - 32
   * - leak
     - 3
     - 160
     - 8
   * - pfd
     - 6
     - 61
     - 6
   * - sarb
     - 11
     - 20
     - 4
   * - bias
     - 6
     - 12
     - 1
   * - pump
     - 11
     - 4
     - 1
   * - logic
     - 2
     - 64
     - 2
   * - Total
     - 77
     -
     - 402

On 8 cores with ``-j 8`` the sign-off cannot end before its longest run, the lock bench at 35
minutes, and 402 CPU minutes over 8 cores take at least 50 minutes, so the run takes at least
50 minutes on a machine that gives it all 8 cores. The clean-clone CI run of commit 6cdd70f
took 57 minutes on an idle machine. Beside other jobs every run is slower: osc took 584 s here
at commit be1eaf9 but more than 1200 s in the CI run of that commit, which ended after 111
minutes and 554 CPU minutes with osc and one trim sample timed out.

A 2-core machine gives about 200 CPU minutes within the 120 minutes of a CI run, half of the
estimate. No single bench closes that gap. The trim takes 180 CPU minutes, and the other benches
take 222, of which lock, step, settle, cycles and model take 180. Reaching the budget needs the
trim at about 2 minutes a run (a pump-side run of about 20 s, against 40 to 150 s now) and the
simulated time of the loop benches about halved as well.
