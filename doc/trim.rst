.. ----------------------------------------------------------------------------
.. trim.rst  Trim bench, static phase error and reference spurs
.. ----------------------------------------------------------------------------

==========
Trim bench
==========

1. Bench
========

The trim bench (benches/trim.py, bench trim in signoff/pll.toml) judges the pump side in
transistors at the code that the trim rule settles on. The oscillator with its first divider
stage, the output buffer into the ADC load and the top-level wires gives the band, the lock
voltage, Kvco and the VCTRL load by the band search of model/search.py. The bias, PFD, pump,
DAC, filter (with the VCTRL load), reference divider, arbiter and lock window then run at that
lock voltage, with REF and FB reaching the PFD through two-inverter drivers.

Each tuning point (0.25, 0.45, 0.65 and 0.85 V) is simulated only when the search needs it
(search.point_search in model/search.py, which the leak bench uses too).
The search leaves a band when the target lies below the band's lowest point or above its
highest, so a band that the search passes through is simulated at those end voltages alone,
starting with the end through which it left the band before. The band on which the search
ends is simulated at every voltage, and the band, lock voltage and Kvco are those of the full
search. At fast, where the search runs from band 4 through band 3 to band 2, this takes 6
tuning decks instead of 12, and at slow (band 4 to band 5) 6 instead of 8.

FB is placed by a servo on the pump's net charge, which stands in for the loop's integrator.
The servo integrates the current into the filter and moves FB once every pair of REF cycles,
because the arbiter is armed on alternate cycles and its load makes the charge alternate.
The static phase error is FB less REF at the PFD pins, averaged over the last pair, and a run
must end with the error moving by less than 0.25 ps from the pair before.

The servo starts after six warm-up cycles, because the charge of the first pairs after
start-up was off by up to 0.1 fC a cycle. The warm-up cycles run at the coarse step, since
their edges and charge are not used. Near its zero the charge rises by 30 uA (tt nominal) to
230 uA (slow, sample 1) for each second of skew, so no fixed gain suits every run. The first
run at code 8 therefore starts with the gain for a slope of 150 uA, which is stable up to
375 uA, and a line is fitted to the charge and error of every pair run at the code once the
errors span more than 0.5 ps. A run whose error moved by more than 0.25 ps is repeated, up to
three times, from the skew where that line crosses zero charge and with its slope as the
servo's gain. Later codes start with the last fitted slope, from the zero-charge skew of the
nearest codes run.

The first run at code 8 takes three pairs and a first visit to any other code takes three
pairs, or two when a code next to it has run and at least two codes are known. The first
repeat at a code takes two pairs, because the line through the pairs before placed the
repeats of the CI run of commit fcd5cf5 mostly within 0.1 ps of the zero, and a later repeat
takes three. With two pairs in the first run at code 8, the line placed the repeat of slow
sample 2 0.7 ps from the zero (commit 48d19ec), so that run keeps three. A repeat also takes
the operating point of the first run at its code as nodesets (the shift source left free).
This replaces the gmin and source stepping, which took 6.7 s in the code 5 deck of tt sample 1
run alone. Nodesets are never carried from one code to another, because the DAC bits then
contradict them, and in a trial run of tt sample 1 that carried them from code 8 the
operating point of code 5 was lost.

When gmin and source stepping both fail, ngspice starts the transient with VCTRL up to 0.2 V
off its ``.ic`` (doc/failures/trim-operating-point.md). A repeat whose nodesets leave source
stepping failed is run again without them.

The reference spur is the fundamental of the pump current over the last pair, through the
filter's transimpedance to VCTRL and Kvco, as ``20 log10(Kvco |I1 Z| / 2 f_ref)``. The 75 MHz
spur takes the same two cycles as one period. The arbiter's decisions are read from its
latch on the two armed edges of the last two pairs.

The trim rule of model/trim_rule.py takes those decisions, repeated, in place of a
noiseless arbiter. Each code that the rule visits is simulated once, and the walk ends when
the rule has been settled or saturated for eight blocks. Code 8 is always simulated first
and gives the fallback figures, and the settled code gives the trim figures. The bench also
stops unless the UP current rises with every code at the lock voltage.

A walk from code 8 steps through every code that asks the same way as code 8 until one does
not. Because the UP current rises with every code, the error of each code lies between those
of its neighbours, and a code between two codes that ask one way asks that way too. The walk
therefore starts at the farthest code known to ask the same way as code 8, and it settles on
the same code as a walk from code 8. That code is found by probes at the codes where the
error is predicted to stay on the same side of the arbiter's threshold as at code 8. In the
CI run of commit fcd5cf5 the arbiter mostly changed its decision between +1 and +5 ps, so the
threshold is taken as +3 ps, held between the largest error of a code run that asks for less
UP current and the least error of one that asks for more. The first probe is then mostly the
settled code or the code next to it, and a probe one code too far costs no run, because the
walk needs that code anyway. The threshold changes only which codes are probed, never the
code that the walk settles on. The first prediction moves the error at code 8 by the charge
that each code adds in one UP pulse (the bench's own UP-current sweep and UP pulse width)
over twice Icp, which gave the step a code to within about 15 % at tt nominal, and later
predictions fit that gain to the codes run, held within half and twice the first one. In tt
sample 4 code 8 ran from a failed operating point, and the unbounded fit through it and code 7
sent the next probe to code 0. A probe that asks the other way bounds the search, and the
walk starts from code 8 when the errors of the codes run do not fall with the code. The bench
prints the start (walk_start_code), the codes simulated (codes_run) and the code sequence from
code 8.

The pump-side decks take the edge setting of benches/solver.py, whose convergence is shown in
doc/convergence.rst. Its breakpoint window opens 80 ps ahead of each REF source edge, because
FB leads REF by up to 22 ps at slow and a FB source edge left at the coarse step moved the FB
pin edge by up to 1.2 ps from one cycle to the next. The bench stops when a FB source edge
comes within 32 ps of the window's start.

2. Figures
==========

The figures that the bench prints are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - spe_fallback_ps
     - ps
     - Static phase error at code 8
   * - spur_fallback_dbc
     - dBc
     - Reference spur at 150 MHz offset at code 8
   * - spur75_fallback_dbc
     - dBc
     - Spur at 75 MHz offset at code 8
   * - spe_trim_ps
     - ps
     - Static phase error at the settled code
   * - spur_trim_dbc
     - dBc
     - Reference spur at the settled code
   * - spur75_trim_dbc
     - dBc
     - Spur at 75 MHz offset at the settled code
   * - trim_code
     -
     - Settled code (8 after saturation)
   * - trim_saturated
     -
     - 1 when the rule saturated
   * - walk_start_code
     -
     - Code at which the walk started
   * - code_runs
     -
     - Codes simulated, probes included
   * - band, lock_vctrl_v, kvco_mhz_per_v, vctrl_load_ff
     -
     - Oscillator point of the run
   * - up_step_min_ua
     - uA
     - Least UP current step between codes
   * - servo_residual_ps
     - ps
     - Largest move of FB between the last two pairs, over the codes run
   * - wall_s
     - s
     - Wall time of the run

3. Results at tt
================

The 8 mismatch samples at tt were run by
``signoff sim signoff/pll.toml trim --corner tt -j 1`` at commit 02249e1, one sample at a
time on one thread while the other cores were busy. Every sample found band 4. The results
are listed in the following table, with errors as FB less REF at the PFD pins.

.. list-table::
   :header-rows: 1

   * - Sample
     - Lock VCTRL (V)
     - Error at code 8 (ps)
     - Spur at code 8 (dBc)
     - 75 MHz spur at code 8 (dBc)
     - Code sequence
     - Settled code
     - Error at settled code (ps)
     - Spur at settled code (dBc)
     - 75 MHz spur at settled code (dBc)
     - Wall (s)
   * - 1
     - 0.4791
     - -1.71
     - -110.0
     - -88.7
     - 8 7 6 5 4 3 2 1
     - 1
     - +7.71
     - -123.2
     - -88.4
     - 374
   * - 2
     - 0.4726
     - -2.48
     - -115.9
     - -92.0
     - 8 7 6
     - 6
     - -0.02
     - -118.5
     - -90.9
     - 167
   * - 3
     - 0.4611
     - -9.28
     - -119.8
     - -89.7
     - 8 7 6 5 4 3 2 1 2
     - 2
     - -0.68
     - -111.3
     - -89.9
     - 350
   * - 4
     - 0.4666
     - -6.43
     - -112.3
     - -91.8
     - 8 7 6 5 4 3 4
     - 4
     - -1.73
     - -118.1
     - -89.8
     - 327
   * - 5
     - 0.4757
     - -11.11
     - -114.5
     - -88.8
     - 8 7 6 5 4 3 2 1 0 8
     - 8 (saturated)
     - -11.11
     - -114.5
     - -88.8
     - 439
   * - 6
     - 0.4713
     - -4.05
     - -110.8
     - -92.5
     - 8 7 6 5 4 3 4
     - 4
     - +1.51
     - -118.5
     - -91.9
     - 336
   * - 7
     - 0.4625
     - -3.87
     - -116.2
     - -93.6
     - 8 7 6
     - 6
     - -0.79
     - -108.7
     - -91.2
     - 179
   * - 8
     - 0.4626
     - -6.15
     - -119.4
     - -91.4
     - 8 7 6 5 4 3 2 3
     - 3
     - +0.59
     - -123.3
     - -91.8
     - 327

Over the 8 samples the error at code 8 runs from -11.11 to -1.71 ps and the error at the
settled code from -11.11 to +7.71 ps. The 150 MHz spur is at most -110.0 dBc at code 8 and
-108.7 dBc at the settled code. The 75 MHz spur, which the arbiter's alternate-cycle load
sets, runs from -93.6 to -88.4 dBc. The servo residual was at most 0.22 ps and the longest
sample took 439 s.

4. Run time
===========

The samples below were run from the header and netlist of the CI run of commit fcd5cf5
(``python3 benches/trim.py`` with that run's SIGNOFF variables), two at a time on one thread
each. Tt sample 4 and fast sample 4 ran at commit 833d645 while the machine's load average
stood between 4 and 7 on its 8 cores, and the others at commit d3a9acd at a load average of 9
to 13. The two commits walk those other samples the same way, because their fitted step a code
lay between 0.70 and 0.97 times the pulse width's. The CI run of commit fcd5cf5 ran 8 benches
at once on the same 8 cores. The wall times and figures of both runs are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Sample
     - Wall, fcd5cf5 (s)
     - Wall, d3a9acd (s)
     - Codes run, fcd5cf5
     - Codes run, d3a9acd
     - Settled code
     - spe_trim_ps, fcd5cf5 / d3a9acd
     - spur_trim_dbc, fcd5cf5 / d3a9acd
     - spe_fallback_ps, fcd5cf5 / d3a9acd
     - spur_fallback_dbc, fcd5cf5 / d3a9acd
   * - tt 1
     - 433
     - 354
     - 8 6 5 4
     - 8 5 4
     - 5
     - +1.171 / +1.226
     - -109.98 / -107.46
     - -7.998 / -8.055
     - -110.36 / -112.11
   * - slow 2
     - 572
     - 491
     - 8 3 2 1 0
     - 8 2 1 0
     - 1
     - +5.148 / +5.188
     - -120.19 / -139.73
     - -18.872 / -18.898
     - -97.10 / -97.12
   * - fast 5
     - 441
     - 406
     - 8 7 6
     - 8 7 6
     - 7
     - +0.760 / +0.759
     - -102.20 / -102.24
     - -1.613 / -1.637
     - -103.23 / -103.70
   * - fast 7
     - 711
     - 568
     - 8 7 6 5 4
     - 8 6 5 4
     - 5
     - +1.027 / +1.064
     - -107.67 / -105.53
     - -5.466 / -5.480
     - -102.67 / -102.94
   * - slow 5
     - 445
     - 344
     - 8 4 3
     - 8 4 3
     - 3
     - +1.621 / +1.612
     - -119.29 / -118.83
     - -16.333 / -16.375
     - -98.51 / -98.55
   * - tt 8
     - 682
     - 327
     - 8 3 5 6
     - 8 6 5
     - 6
     - +1.294 / +1.318
     - -110.11 / -108.05
     - -18.915 / -4.812
     - -103.36 / -104.42
   * - tt 4
     - 389
     - 466
     - 8 7 6
     - 8 7 5 6
     - 7 / 6
     - -2.275 / +0.929
     - -105.22 / -108.30
     - -2.719 / -2.719
     - -105.30 / -105.30
   * - fast 4
     - 562
     - 314
     - 8 7 6
     - 8 7 6
     - 7
     - -0.341 / -0.369
     - -104.87 / -105.68
     - -1.158 / -1.158
     - -106.41 / -106.41

The band, lock voltage, Kvco and VCTRL load are the same in both runs. Every settled code is
the same except that of tt sample 4, and the static errors moved by at most 0.06 ps, well
inside the 0.5 ps by which doc/convergence.rst judges a setting, except in two samples whose CI
figures came from runs with a failed operating point (doc/failures/trim-operating-point.md).
In tt sample 8 that was code 8, with VCTRL at 0.205 V against 0.414 V, and the repeats at
commit d3a9acd started from a good point. Its -4.81 ps lies on the line through codes 6
(+1.32 ps) and 5 (+4.38 ps). In tt sample 4 it was code 6, which read +5.02 ps and asked for
more UP current in the CI run, so the trim settled on code 7. From a good point code 6 read
+0.93 ps and asked for less, code 5 read +4.23 ps and asked for more, and the trim settled on
code 6. Its code 8 ran from a failed point in both runs. The spurs at 150 MHz lie 50 to 95 dB below their limits
and follow the last pair's pulse shapes, so they moved by up to 2.5 dB, and by 19.5 dB in slow
sample 2, where the settled code sits in a deep null of the fundamental.

In these runs the oscillator side took 79 to 119 s at tt and slow and 173 to 180 s at fast,
and a pump run 26 to 81 s, the first run at code 8 being the longest. The same run of fast
sample 5 at a lower load took 297 s in all, against 406 s here, so the wall times vary by
about a third with the load. Tt sample 4 took longer than in the CI run, because its servo
rang at codes 5 and 6 and each needed two repeats. The 250 s aim for a sample is not met.

5. Trimmed error and DAC range
==============================

The trim settles where the arbiter's decisions change sign, not where the error at the pins
is zero. On nominal devices the decisions change between +2.19 ps (code 2) and +3.73 ps
(code 1), and in sample 1 they split at +7.71 ps (code 1). The trimmed error therefore
holds the arbiter's offset and the PFD's path mismatch, and in sample 1 it is larger than
the error at code 8.

Sample 5 ran out of DAC range. Its error at code 0 was -0.22 ps and the arbiter still asked
for less UP current, so the rule saturated and returned to code 8, where the error is
-11.11 ps. That meets the binding limit of 20 ps but not the stretch limit of 10 ps.

6. Runs not made
================

The slow and fast corners have not been run over their 8 samples. One run at slow on nominal
devices (``python3 benches/trim.py --corner slow``, commit fb39c44, 461 s) found band 6 at
0.5361 V and an error of -15.14 ps at code 8. Its code 0 read -1.93 ps with the arbiter still
asking for less UP current, so the rule saturated and the settled error is -15.14 ps. The fast
corner has not been run at all. The zero-skew part of the convergence study has not been run.
