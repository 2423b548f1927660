# Trim code in the loop against the zero-skew code

## 1 Case

The loop benches preset the DAC from the zero-skew code, at which the PFD and pump deliver no net
charge with REF and FB from one driver (codes 9, 7 and 12 at tt, slow and fast). In the settle runs
the trim then walked away from it (7 6 5 6 at tt, down to code 0 at slow, 10 9 10 11 at fast), and
the whole transistor loop held FB about 31 ps ahead of REF at the pins.

## 2 Cause

The trim rests where the arbiter's zero and the pump's zero coincide as its own deck sees them. The
zero-skew deck sees neither, because it has no arbiter and its REF and FB leave one driver into a
PFD loaded only by wire. The offset bench measures both zeros with the pump's inputs loaded as in
the loop. Its figures at tt and code 8 are listed in the following table, with the skew at the pins
taken as FB less REF.

| Deck | FB from | Step (ps) | Pump zero (ps) | Arbiter zero (ps) | Gain (uA) | Charge at arbiter zero (fC) |
|------|---------|-----------|----------------|-------------------|-----------|-----------------------------|
| offset bench | TSPC divider | 4.17 | -22.0 | -13.0 | 283 | +2.53 |
| offset bench | plain driver | 4.17 | -5.76 | +2.20 | 285 | +2.27 |
| offset bench, lockwin left out | plain driver | 4.17 | +4.90 | +4.18 | 228 | -0.16 |
| step bench sweep | TSPC divider | 4.17 | -24.0 | -11.1 | 206 | |
| offset bench | settle fixture | 50 | +0.70 | -0.49 | 229 | -0.49 |
| settle bench sweep, code 7 | settle fixture | 50 | +1.21 | +1.06 | 271 | -0.04 |

One code moves the zero-skew charge by 0.44 fC at tt, so the whole loop's trim must remove about
2.5 fC, six codes, and walk from code 8 to about code 2. The settle deck (fitted divider driving FB
through two inverters, 50 ps step) has about one code to go the other way, and its run at tt
stepped 8 7 8 7 and held code 7, where its two zeros lie 0.15 ps apart. The whole loop at code 8
(step bench, fallback) settled with FB 24.6 ps ahead of REF by the model's fit and 31.4 ps ahead at
the end of the run, close to the in-loop sweep's pump zero.

The FB driver moves both zeros by about 15 ps and keeps their distance, so it sets where the loop
sits at the pins but not the code. The lock window detector (lockwin) separates the zeros. It moves
the pump's zero by about 10.7 ps but the arbiter's by only 2 ps, and raises the pump's gain near
zero from 228 to 285 uA (169 uA from plain drivers without the loads). Without it the two zeros lie
within 0.7 ps, under half a code. The leak into the filter at the lock voltage (leak bench, 21.9 nA
at tt, 20.2 nA at slow and 39.3 nA at fast) is 0.13 to 0.26 fC a cycle, under one code, and is not
the cause.

## 3 Status

Not fixed in the cell. The lock window detector must load UP and DN so that the pump's charge and
the arbiter's decision move together, for example through matched buffers. The offset bench (`make
offset`, or `python3 benches/offset.py --source driver --without lockwin`) shows the effect of a
change directly.

