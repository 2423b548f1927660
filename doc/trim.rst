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
Its gain takes the charge slope measured in the runs before. The static phase error is FB
less REF at the PFD pins, averaged over the last pair, and a run must end with the error
moving by less than 0.25 ps from the pair before.

The reference spur is the fundamental of the pump current over the last pair, through the
filter's transimpedance to VCTRL and Kvco, as ``20 log10(Kvco |I1 Z| / 2 f_ref)``. The 75 MHz
spur takes the same two cycles as one period. The arbiter's decisions are read from its
latch on the two armed edges of the last two pairs.

The trim rule of model/trim_rule.py starts at code 8 and takes those decisions, repeated,
in place of a noiseless arbiter. Each code that the rule visits is simulated once, and the
walk ends when the rule has been settled or saturated for eight blocks. Code 8 gives the
fallback figures and the settled code gives the trim figures. The bench also stops unless
the UP current rises with every code at the lock voltage.

The pump-side decks take the edge setting of benches/solver.py, whose convergence is shown in
doc/convergence.rst.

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
