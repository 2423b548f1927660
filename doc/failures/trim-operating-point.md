# trim: pump decks that start from a failed operating point

## 1 Case

In the CI run of commit fcd5cf5 seven pump-side logs of the trim samples report "source stepping
failed" after gmin stepping failed, and their transient starts with VCTRL well below the deck's
`.ic`. No figure or message of the bench showed it. The logs are listed in the following table.

| Sample | Code | VCTRL set (V) | VCTRL at the start (V) |
|---|---|---|---|
| tt 4 | 8 | 0.4025 | 0.3018 |
| tt 4 | 6 | 0.4025 | 0.3018 |
| tt 5 | 7 | 0.4237 | 0.3731 |
| tt 8 | 8 | 0.4142 | 0.2049 |
| tt 8 | 3 | 0.4142 | 0.2049 |
| fast 4 | 8 | 0.4220 | 0.3064 |
| fast 7 | 4 | 0.4674 | 0.2942 |

These samples needed the most servo repeats (tt 5 ran code 7 three times) or jumped between codes,
as fast sample 7 did from +1.03 ps at code 5 to +10.80 ps at code 4. Run again at commit d3a9acd,
its first run at code 4 left the servo 4.3 ps from its zero, the two repeats from a good point read
+3.16 ps, and it settled on code 5 as before.

## 2 Cause

When gmin and source stepping both fail, ngspice still starts the transient, from a point on which
the `.ic` of the filter nodes does not hold. The filter then starts up to 0.2 V from the lock
voltage and settles through the warm-up and servo pairs, which moves the pump current and the
servo's zero. With a good point at code 6, tt sample 4 settles on code 6 (+0.93 ps) instead of code
7 (-2.28 ps), in the run at commit 833d645.

## 3 Fix

Attempt 4 is in the benches. The shunt carries under 1 pA, so it moves no pump charge that the
bench resolves. A deck whose operating point still fails source stepping now fails its bench,
because benches/ngspice.py counts "source stepping failed" as an ngspice error, and a trim repeat
from stored nodesets that fails this way is run once more without them. In the clean-clone CI run
of commit 2571054 no log of any bench or fault run reports a failed source stepping, and tt sample
4 again settled on code 6 (+0.96 ps).

## 4 Attempts

The attempts are listed in the following table.

| No. | Change | Figure and run | Outcome |
|---|---|---|---|
| 1 | A repeat at a code takes the node voltages of the first run at that code as nodesets (commit d3a9acd) | the last repeats of tt 8 and fast 7 started on the `.ic` from nodesets of a failed point. Tt 8 read -4.81 ps at code 8 against -18.92 ps in the CI run, on the line through codes 6 (+1.32 ps) and 5 (+4.38 ps) | settled on code 6 |
| 2 | Nodesets from code 8 carried to the other codes | code 5 of tt sample 1 reached the same point but still needed gmin and source stepping, and lost it with the DAC bits and servo shift included | dropped |
| 3 | A run whose own operating point fails is run again from its node voltages as nodesets (commit f8169b1) | the first run at code 8 of tt sample 4 and of fast sample 4 failed the same way again, 68 s each | taken out in commit 083477e |
| 4 | `rshunt=1e12` on every pump-side deck of the edge setting (benches/solver.py, EDGE), 1 Tohm from every node to ground | the code-8 deck of tt sample 4 from the CI run of fcd5cf5 converges by dynamic gmin stepping and starts with VCTRL at 0.4025 V (0.3018 V without). `signoff sim signoff/pll.toml trim --corner tt --samples 4` on the fix's working tree failed no operating point and tt sample 4 settled on code 6 (+0.96 ps) | kept |
