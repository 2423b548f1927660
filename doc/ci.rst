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
is judged, and in the CI run of commit fcd5cf5 each fault ran its corners one after another, so
the three model runs of lpf_c1_units came after the lock bench in sequence.

2. Runs of each bench
=====================

signoff runs a bench once for each corner of its rows, once more for each of the 8 mismatch
samples of a sampled row, once for each point of an ``at`` list, and once for each corner of a
row that a fault reruns. The runs of the CI run of commit fcd5cf5 are listed in the following
table.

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
fcd5cf5 (2026-12-21, 8 cores, no other job beside it). Up to eight runs shared the cores until
the lock and step benches ran alone. The times are listed in the following table.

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
     - 5124
     - yes
   * - step
     - 80
     - 2400
     - 4530
     - yes
   * - settle
     - 40
     - 1200
     - 1180, 1141, 1333 (tt, slow, fast)
     - at fast
   * - cycles
     - 40
     - 1200
     - 1018, 904, 1109
     - no
   * - model
     - 30
     - 900
     - 852, 834, 1090
     - at fast
   * - osc
     - 20
     - 600
     - 1040, 830, 1155
     - yes
   * - trim
     - 20
     - 600
     - 386 to 711 (24 samples)
     - at 3 samples
   * - divider
     - 20
     - 600
     - 260 to 355
     - no
   * - leak
     - 10
     - 300
     - 221, 229, 331
     - at fast
   * - pfd
     - 4
     - 120
     - 101 to 106
     - no
   * - bias
     - 4
     - 120
     - 19 to 31
     - no
   * - sarb
     - 2
     - 60
     - 27 to 32
     - no
   * - pump
     - 4
     - 120
     - 7 to 15
     - no
   * - logic
     - 10
     - 300
     - 70
     - no

The trim samples took 386 to 711 s against 404 to 1054 s in the run of commit cd114f4, and
every sample printed its figures. The pump-side decks now place their edge breakpoints every
4 ps from 80 ps ahead of each REF edge (doc/convergence.rst), and the servo starts after six
coarse warm-up cycles with a fitted slope (doc/trim.rst). The model bench runs only the bands
that its search and time-domain model visit, the settle bench runs its zero-skew deck at the
codes it needs, and the divider bench stops each run after its fourth FB period.

After that run the settle bench was made to stop its skew sweeps and its pump gain deck once
the samples that its figures read are in, and the cycles bench to end its closed run at the
tenth REF cycle. Neither change moves a figure, and the settle and closed runs that set most of
the two benches' time are unchanged (doc/failures/settle-runtime.md,
doc/failures/cycles-runtime.md).

4. Whole sign-off
=================

The run's rows were judged 117 minutes after it started, and its fault runs were still going
at 138 minutes, when this page was written. Its course is listed in the following table.

.. list-table::
   :header-rows: 1

   * - Phase
     - From (min)
     - To (min)
   * - make test
     - 0
     - 2
   * - osc, trim and model runs
     - 2
     - 31
   * - lock and step, with the other rows beside them until 73 minutes
     - 31
     - 117
   * - fault runs (lpf_c1_units at slow 907 s, then tt, then fast)
     - 117
     - beyond 138

The whole-loop transients of the lock (0.70 us) and step (0.50 us) benches run at the tank's
step of 4.17 ps, about 180,000 time points at 17 to 23 ms each, and set the run's length with
the 31 minutes before them. The fault lpf_c1_units then reruns the model bench at each corner
in turn, about 45 minutes. Bringing the run under 60 minutes needs the lock and step transients
at about half their cost, the runs ahead of them shorter, and a model bench that takes a few
minutes a corner. A 2-core machine gives about 200 CPU minutes within the 120 minutes of a CI
run, and the wall times of this run's row runs add up to about 620 minutes before the fault
runs, three times that.
