.. ----------------------------------------------------------------------------
.. osc.rst  Oscillator bench, tuning ends, swing and start-up
.. ----------------------------------------------------------------------------

================
Oscillator bench
================

1. Bench
========

The osc bench (benches/osc.py, bench osc in signoff/pll.toml) runs the loaded oscillator at one
corner: vco and coil with stage 1 of cml_div2, outbuf into the ADC load (20 ohm and 250 fF a
side) and the top-level wires. VCTRL is driven from an ideal source through 1 kohm, and each
deck starts from a 100 mV tank imbalance (.ic) at the tank's step of solver.TANK_STEP. A point's
frequency and swings are read over the last 2 ns of the point.

The tuning decks take the bias currents as ideal sinks. A first operating point of the loaded
oscillator with its bias cell (deck sinks) reads the currents that the cell sinks from the
oscillator's mirror, the divider and the buffer, and the tuning decks then sink exactly these
currents. The tank does not move them, and the cell takes a large share of every time step. The start-up copy takes the divider and buffer currents the same way, with its own
16 uA for the oscillator. The run fails when a current reads outside 1 to 100 uA.

2. Decks
========

A sign-off run simulates the points that its rows and the band search need, in the decks
listed in the following table. The window ends hold 0.25 V for 20 ns and 0.85 V for 10 ns
(ENDS_HOLDS). The inner decks keep the holds of the full curves, 20 ns for the first point,
12 ns for a point more than 0.1 V from the one before and 5 ns for a nearer one.

.. list-table::
   :header-rows: 1

   * - Deck
     - Bands
     - Points
     - Length (ns)
   * - sinks
     - 0
     - operating point
     - 0
   * - osc_b0 to osc_b7
     - every band
     - 0.25 V, then 0.85 V
     - 30
   * - start_b0
     - 0
     - 0.25 V, I_VCO 16 uA, swing over 22 to 24 ns
     - 24
   * - inner_bN
     - last band of the search, and bands whose swing could be least
     - two lock points 0.1 V apart, band edge crossings
     - 20 to 37
   * - load
     - last band of the search
     - lock voltage, 20 mV step (loop.varactor_load)
     - 14

The first point keeps its 20 ns because the buffer swing at slow still falls by about
1 mV/ns at 14 ns after power-up. With a 14 ns first point (signoff sim of commit e76cdbd at
slow) out_swing_mvpp read 7.6 mV higher. The far point loses 2 ns against the full curves, which moves its frequency by less
than 1 MHz.

The points are chosen for the following reasons.

* Range, overlap and span take each band's window ends. The search's comparators trip only
  when the loop rails, so its path also follows the ends, and the lock voltage and Kvco take
  the two extra points on the band where it ends (model/search.py decides on the ends and these
  points). Bands that the search leaves on a rail are judged on their ends alone.
* The buffer swing moves one way with VCTRL in each band to within 2 mV (SWING_TOL_MV), and the
  run fails when a band's points say otherwise. Its least inside 4.70 to 4.90 GHz therefore lies
  at an end inside that range or where a band crosses 4.70 or 4.90 GHz. A crossing gets a point
  only when the lesser end of its band, less 2 mV, lies below the least swing of the ends inside
  the range.
* Start-up runs on band 0 alone. Band 0 has every bank unit and its switch on the tank, so it
  has the lowest tank resistance and the least loop gain. In the CI run of commit fcd5cf5, which
  ran every band, the start-up swing rose with the band at every corner (1093 to 1454 mV at tt,
  620 to 1164 mV at slow, 1346 to 1610 mV at fast).

A deck that ngspice fails, a point with fewer than 5
rising crossings or 20 samples in its window, bands out of order, no band at 4.80 GHz, a failed
search, a swing that turns over VCTRL and no point inside 4.70 to 4.90 GHz each fail the run
with a message that names the band and the point.

``python3 benches/osc.py --sweep`` (``make osc-curves``) keeps the full curves: every band at
seven points from 0.25 to 0.85 V with the bias cell, the first point held 20 ns and later ones
5 or 12 ns, the start-up of every band, the band steps and Kvco over the window.

3. Figures
==========

The figures that the sign-off run prints are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - f_low_ghz, f_high_ghz
     - GHz
     - Ends of the gap-free coverage around 4.80 GHz (rows range_low and range_high)
   * - overlap_min_pct
     - %
     - Least overlap of two adjacent bands as a share of the narrower (row band_overlap)
   * - out_swing_mvpp
     - mV
     - Least buffer swing at the ADC load over 4.70 to 4.90 GHz (row output_swing)
   * - start_b0_mvpp, start_swing_mvpp
     - mV
     - Tank swing of the start-up copy 24 ns after power-up (row vco_startup)
   * - span_min_mhz
     - MHz
     - Least span of a band over the window
   * - lock_band
     -
     - Band where the search ends
   * - lock_vctrl_v, kvco_lock
     - V, MHz/V
     - Lock voltage and Kvco on that band
   * - vctrl_load_ff
     - fF
     - Oscillating varactor's load on VCTRL at the lock voltage
   * - tank_swing_min_mvpp
     - mV
     - Least tank swing over the points run
   * - wall_s
     - s
     - Wall time of the run

4. Results
==========

The bench was run by ``signoff sim signoff/pll.toml osc --corner CORNER`` at commit 4ed18e3, one
thread a run, with the machine's load average between 7.3 and 10.5 on its 8 cores. The earlier
bench, which ran every band at the window ends with the bias cell, the start-up of every band
and the inner points of every band on the search's path, gave the figures of the clean-clone CI
run of commit fcd5cf5. Both are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fcd5cf5
     - tt, 4ed18e3
     - slow, fcd5cf5
     - slow, 4ed18e3
     - fast, fcd5cf5
     - fast, 4ed18e3
   * - f_low_ghz
     - 4.4853
     - 4.4854
     - 4.3252
     - 4.3252
     - 4.6266
     - 4.6266
   * - f_high_ghz
     - 5.1249
     - 5.1244
     - 4.9780
     - 4.9774
     - 5.2474
     - 5.2470
   * - overlap_min_pct
     - 49.4
     - 49.2
     - 47.3
     - 47.1
     - 54.0
     - 53.9
   * - out_swing_mvpp
     - 888.4
     - 888.2
     - 666.3
     - 668.7
     - 1041.8
     - 1041.6
   * - start_swing_mvpp
     - 1092.8
     - 1093.2
     - 619.5
     - 619.5
     - 1346.2
     - 1345.7
   * - lock_band, lock_vctrl_v
     - 4, 0.4316
     - 4, 0.4316
     - 5, 0.7595
     - 5, 0.7583
     - 2, 0.4526
     - 2, 0.4525
   * - kvco_lock
     - 255.0
     - 254.8
     - 232.5
     - 224.3
     - 254.3
     - 254.5
   * - vctrl_load_ff
     - 1319.4
     - 1319.4
     - 771.4
     - 772.4
     - 1473.2
     - 1475.6
   * - wall_s
     - 1040
     - 310
     - 830
     - 298
     - 1155
     - 399

Every window end at 0.25 V lies within 0.2 MHz of the CI run, and every end at 0.85 V lies 0.4
to 0.7 MHz below it, because that point is held 10 ns instead of 12 ns. The rows' figures
therefore agree to within 1 MHz, 0.5 % of overlap and 0.5 mV of start-up swing. The buffer
swing at slow reads 2.4 mV higher. The CI run took its least from band 4 at 0.70 V, a lock
point of a band that the search passed through, 1.5 mV below the band's 4.70 GHz crossing, and
the bench now measures that band at its crossing only. This lies within the 2 mV by which the
swing may turn over VCTRL (SWING_TOL_MV), together with 0.9 mV from the held bias currents. Kvco
at slow moves by 8 MHz/V because the lock voltage lies 0.05 V from the moved 0.85 V end.
