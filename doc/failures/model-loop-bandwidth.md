# model: loop bandwidth at the pump's in-loop gain

## 1 Case

The model bench took Icp as the pump's DC current at the lock voltage, from a DC deck with plain
drivers, and read a unity-gain frequency of 1.62 to 1.95 MHz at the three corners. The loop's gain
is the pump's net charge a reference cycle per unit skew at the PFD pins near the skew of zero
charge, and in the top level's wiring that charge slope is about twice the DC current.

The model bench now measures it (benches/pump_gain.py). Bias, refin, PFD, pump, DAC, cml2cmos,
tspc_div4, refdiv, arbiter and lockwin take the instance lines and wires of analog/pll.spice. REF
enters the port from the kit's sg13g2_buf_4 through 50 ohm with 100 ps edges, FB is tspc_div4's
output on a 600 MHz CML clock, and a source holds VCP at the lock voltage. The gain is a line
through the 5 ps points within 15 ps of the zero, at code 8 (fallback) and at the code whose zero
lies nearest the arbiter's turn in the same deck (trim). bw_mhz and pm_deg are the worse of the two
modes. Rows bandwidth_crossings and phase_margin_crossings (1.14 V, -40 and 125 C) and
bandwidth_hot_high_supply and phase_margin_hot_high_supply (1.26 V, 125 C) take the same bench at
the crossings.

On the 10 kohm, 50 pF filter the bench read the figures in the following table (model bench,
clean-clone CI run of commit 4bbcc50).

| Point               | Gain, code 8 (uA) | DC Icp (uA) | Trim code | bw fallback, trim (MHz) | pm (deg) |
|---------------------|-------------------|-------------|-----------|-------------------------|----------|
| tt                  | 273.0             | 141.7       | 6         | 3.276, 3.202            | 60.92    |
| slow                | 255.2             | 123.9       | 2         | 3.198, 2.923            | 64.12    |
| fast                | 305.3             | 168.6       | 6         | 3.362, 3.274            | 60.70    |
| tt, 1.14 V, -40 C   | 290.2             | 137.9       | 6         | 3.702, 3.661            | 58.70    |
| tt, 1.14 V, 125 C   | 273.6             | 138.8       | 4         | 3.528, 3.355            | 59.74    |
| slow, 1.14 V, -40 C | 305.0             | 122.3       | 4         | 3.417, 3.422            | 62.79    |
| fast, 1.14 V, -40 C | 290.1             | 159.4       | 6         | 3.530, 3.444            | 59.78    |
| fast, 1.14 V, 125 C | 301.7             | 157.7       | 4         | 3.927, 3.717            | 57.82    |
| tt, 1.26 V, 125 C   | 284.6             | 145.1       | 3         | 3.217, 2.963            | 61.48    |
| slow, 1.26 V, 125 C | 253.4             | 127.3       | 4         | 3.040, 2.879            | 61.46    |
| fast, 1.26 V, 125 C | 164.6             | 151.3       | 2         | 1.397, 1.798            | 63.66    |

slow at 1.14 V and 125 C is the slow corner itself.

## 2 Cause

The filter was sized for the DC current, while the loop's gain near lock is 1.8 to 2.1 times that
at most points. The gain also depends on where the zero lies. On ff at 1.26 V and 125 C the band
search locks at 0.257 V, where DN sags, so the zero at code 8 lies at -32.9 ps and the slope there
is only DN's current (164.6 uA, Kvco 189.8 MHz/V). Fast at 1.14 V and 125 C has 301.7 uA and
317.3 MHz/V (same run). The product of gain and Kvco spans 3.1 to 1 over the points and the
unity-gain frequency 2.8 to 1 (1.397 to 3.927 MHz), wider than the 2.5 to 1 of 1.2 to 3.0 MHz, so
no value of R1 holds both ends.

## 3 Attempts

A sweep of the phase-domain model over R1 6 to 10 kohm, C1 25 to 70 pF, C2 0.3 to 1.2 pF, R2 1.5 to
4 kohm and C3 0.3 to 0.6 pF, on the gains, Kvco and loads that the bench measured at eleven points,
found no filter inside both ends with 50 degrees (scratch script, not part of the project).

Each attempt below is a scratch run of `signoff sim signoff/pll.toml model` on the working tree
with that filter (2026-12-23).

1. R1 8.0 kohm, C1 35 pF, other values kept, at all twelve points. tt, slow and fast read 2.708,
   2.618 and 2.792 MHz (61.24, 64.89 and 59.46 deg), and ff at 1.26 V and 125 C reads 1.222 MHz
   in fallback (52.40 deg). Two points miss the top: fast at 1.14 V and 125 C reads 3.269 MHz in
   fallback and 3.090 MHz after trim (58.80 deg), and tt at 1.14 V and -40 C reads 3.077 and
   3.041 MHz (60.34 deg). The settle bench (`signoff sim signoff/pll.toml settle --corner
   tt,slow`) then failed at both corners, where it holds on the 10 kohm filter: the trim walked
   6 5 4 3 4 5 6 at tt and 8 1 2 1 0 1 at slow and was still stepping in the last 64 cycles. Its
   blocks of 8 decisions step the code every 160 ns, faster than the slower loop settles after a
   step, and the zero's tail doubles as C1 falls. With the same filter in a scratch copy whose settle
   bench ran the chip's block length of 64 decisions for 3.6 us, settle held at tt and slow
   (0.773 and 0.980 us, model error 4.72 and 12.44 %, 567 to 599 s). The step bench read 2.61 %
   and held. The lock bench, whose 0.65 us run holds blocks of 8, was not run on it.
2. R1 7.5 kohm, C1 35 pF, at the two ends. Fast at 1.14 V and 125 C reads 3.104 MHz (59.01 deg),
   and ff at 1.26 V and 125 C reads 1.181 MHz (50.52 deg), so both ends miss.
3. R1 8.0 kohm, C1 40 pF, C2 1.2 pF, R2 4 kohm, C3 0.6 pF, the sweep's best, at the two ends. Fast
   at 1.14 V and 125 C reads 3.056 MHz (50.99 deg), and ff at 1.26 V and 125 C reads 1.167 MHz
   (50.77 deg), so both ends miss and the margin falls to 51 degrees.

## 4 Fix

Not fixed. The cell keeps R1 10 kohm and C1 50 pF, so that the settle, lock and trim rows hold
where they held, and the model bench now prints the loop at its in-loop gain. Rows bandwidth,
bandwidth_crossings and bandwidth_hot_high_supply stand unmet in signoff/pending with the figures
of the landed cell, and attempt 1 is the best filter found. Two changes are needed together: the
gain's spread cut at its source, the pump's DN current at the low end of the window
(cp-flatness.md), and the settle and lock benches at the chip's block length of 64 decisions
(review-lock-settle), so that a lower bandwidth does not set the trim walking.
