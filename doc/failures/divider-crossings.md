# Divider chain at the crossings

## 1 Failure

In the `make crossings` run of doc/crossings.rst the divider deck failed at three of the four crossings.

| Crossing | Result |
|---|---|
| cold_slow | The AC run for the stage 1 input capacitance found no operating point. The tank runs still divided by 32 at 4.350 and 4.978 GHz, and the stand-in at 5.3 GHz and 1020 mV p-p gave a ratio of 42.75 |
| hot_fast | No FB edge in the tank run at band 0 and 0.25 V, where the deck stopped |
| ss_bcs | No FB edge in the tank run at band 0 and 0.25 V, where the deck stopped |
| ff_wcs | Ratio 32 at 4.307 and 4.906 GHz and at 5.3 GHz |

The deck was then changed to record a run without FB edges and go on. Run again at hot_fast
(`python3 benches/crossings.py --only hot_fast --decks divider --dir build/diag --output build/diag/page.rst`),
the tank swung 845 mV p-p at band 0 and 1270 mV p-p at band 7, but the stage 1 output moved by only 211 and
177 mV p-p a side and FB never toggled. The stand-in at 5.3 GHz gave no FB edge either.

## 2 Cause

The operating point at cold_slow failed with the oscillator enabled and no start condition, and an .ic across
the coil had failed the same way in the tank runs. The chain failure at 1.14 V and 125 C appeared after the
tails were made of fingers equal to the diode and the loads lengthened from l=8u to l=12u. Its cause is not
traced. The same deck at the slow corner (ss, 1.14 V, 125 C, wcs passives) divided by 32 on the tank at
4.316 and 4.946 GHz, so the bcs passives at 125 C are the first suspect, because their lower load resistance
gives a smaller swing. At slow the stand-in at 5.3 GHz and the tank's 523 mV p-p gave only 5 FB rises.

## 3 Fix

The AC run now holds the oscillator off, and the tank is started by a current pulse of about 100 fC. The
chain failure at 1.14 V and 125 C is not mended, and the 5.3 GHz case at cold_slow is open as well.
