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
error is predicted to keep its sign. The first prediction moves the error at code 8 by the
charge that each code adds in one UP pulse (the bench's own UP-current sweep and UP pulse
width) over twice Icp, which gave the step a code to within about 15 % at tt nominal, and
later predictions fit that gain to the codes run.
A probe that asks the other way bounds the search, and the walk starts from code 8 when the
errors of the codes run do not fall with the code. The bench prints the start
(walk_start_code), the codes simulated (codes_run) and the code sequence from code 8.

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

4. Trimmed error and DAC range
==============================

The trim settles where the arbiter's decisions change sign, not where the error at the pins
is zero. On nominal devices the decisions change between +2.19 ps (code 2) and +3.73 ps
(code 1), and in sample 1 they split at +7.71 ps (code 1). The trimmed error therefore
holds the arbiter's offset and the PFD's path mismatch, and in sample 1 it is larger than
the error at code 8.

Sample 5 ran out of DAC range. Its error at code 0 was -0.22 ps and the arbiter still asked
for less UP current, so the rule saturated and returned to code 8, where the error is
-11.11 ps. That meets the binding limit of 20 ps but not the stretch limit of 10 ps.

5. Runs not made
================

The slow and fast corners have not been run over their 8 samples. One run at slow on nominal
devices (``python3 benches/trim.py --corner slow``, commit fb39c44, 461 s) found band 6 at
0.5361 V and an error of -15.14 ps at code 8. Its code 0 read -1.93 ps with the arbiter still
asking for less UP current, so the rule saturated and the settled error is -15.14 ps. The fast
corner has not been run at all. The zero-skew part of the convergence study has not been run.
