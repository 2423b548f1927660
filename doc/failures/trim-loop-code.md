# Trim code in the loop against the zero-skew code

## 1 Failure

The loop benches preset the DAC from the zero-skew code, the code at which the PFD and pump
deliver no net charge when REF and FB come from one driver (codes 9, 7 and 12 at tt, slow and
fast). The trim in the settle runs then walked away from it (7 6 5 6 at tt, down to code 0 at
slow, 10 9 10 11 at fast), and the whole transistor loop held FB about 31 ps ahead of REF at
the pins.

## 2 Cause

The trim settles where the arbiter's zero and the pump's zero coincide, so the in-loop code
depends on both zeros as the deck that runs the trim sees them. The zero-skew deck sees
neither. It has no arbiter, and its REF and FB leave one driver with identical edges into a PFD
whose outputs carry only their wire capacitance.

The offset bench measures both zeros with the pump's inputs loaded as in the loop. Its figures
at tt and code 8 are listed in the following table, with the skew at the pins taken as FB
less REF.

| Deck | FB from | Step (ps) | Pump zero (ps) | Arbiter zero (ps) | Gain (uA) | Charge at arbiter zero (fC) |
|------|---------|-----------|----------------|-------------------|-----------|-----------------------------|
| offset bench | TSPC divider | 4.17 | -22.0 | -13.0 | 283 | +2.53 |
| offset bench | plain driver | 4.17 | -5.76 | +2.20 | 285 | +2.27 |
| offset bench, lockwin left out | plain driver | 4.17 | +4.90 | +4.18 | 228 | -0.16 |
| step bench sweep | TSPC divider | 4.17 | -24.0 | -11.1 | 206 | |
| offset bench | settle fixture | 50 | +0.70 | -0.49 | 229 | -0.49 |
| settle bench sweep, code 7 | settle fixture | 50 | +1.21 | +1.06 | 271 | -0.04 |

One code moves the zero-skew charge by 0.44 fC at tt. In the whole loop the trim must therefore
remove about 2.5 fC, or six codes, and walk from code 8 to about code 2. In the settle deck it
has about one code to go the other way, and the settle run at tt duly stepped 8 7 8 7 and held
code 7, where its two zeros lie 0.15 ps apart. The settle deck's fitted divider drives FB
through two inverters and runs at a 50 ps step, so it does not show the in-loop code of the
whole loop.

The leakage into the filter at the lock voltage is 21.9 nA at tt, 20.2 nA at slow and 39.3 nA
at fast (leak bench), which is 0.13 to 0.26 fC a cycle, or under one code. The leak is not the
cause.

The whole loop at code 8 (step bench, fallback) settled with FB 24.6 ps ahead of REF by the
model's fit and 31.4 ps ahead at the end of the run, close to the pump zero of the in-loop
sweep.

With FB from a plain driver in place of the TSPC divider both zeros move by about 15 ps and
keep their distance, so the divider's FB edge sets where the loop sits at the pins but not the
code the trim finds. The distance between the two zeros, and the pump gain of about 285 uA near
its zero against 169 uA from plain drivers without the loads, remain with every other load of
the loop in place (arbiter, lock window detector, reference divider, window comparator).

Leaving the lock window detector (lockwin) out of the same deck brings the two zeros within
0.7 ps of each other, worth under half a code. The lock window detector is therefore the block
that separates them. It loads UP and DN (and REF and FB) in a way that moves the pump's zero
by about 10.7 ps but the arbiter's by only 2 ps, and it also raises the pump's gain near zero
from 228 to 285 uA.

## 3 Status

Not fixed in the cell yet. The lock window detector must load UP and DN so that the pump's
charge and the arbiter's decision move together, for example through matched buffers. The offset bench (`make offset`, or `python3
benches/offset.py --source driver --without lockwin`) shows the effect of a change directly.
