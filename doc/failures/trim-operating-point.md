# trim: pump decks that start from a failed operating point

## 1 Failure

In the CI run of commit fcd5cf5, seven of the pump-side logs that the trim samples kept report
"source stepping failed" after gmin stepping failed, and their initial transient solution holds
VCTRL well below the value that the deck sets with `.ic`. No figure or message of the bench shows
it. The logs are listed in the following table.

| Sample | Code | VCTRL set (V) | VCTRL at the start (V) |
|---|---|---|---|
| tt 4 | 8 | 0.4025 | 0.3018 |
| tt 4 | 6 | 0.4025 | 0.3018 |
| tt 5 | 7 | 0.4237 | 0.3731 |
| tt 8 | 8 | 0.4142 | 0.2049 |
| tt 8 | 3 | 0.4142 | 0.2049 |
| fast 4 | 8 | 0.4220 | 0.3064 |
| fast 7 | 4 | 0.4674 | 0.2942 |

These are the samples whose servo needed the most repeats (tt 5 ran code 7 three times) or
whose error jumped between neighbouring codes. Fast sample 7 read +10.80 ps at code 4 against
+1.03 ps at code 5. Run again at commit d3a9acd, its first run at code 4 left the servo
4.3 ps from its zero as in the CI run, the two repeats started from a good operating point, and
code 4 read +3.16 ps. The sample settled on code 5 as before.

## 2 Cause

When gmin and source stepping both fail, ngspice still starts the transient, from a point on
which the `.ic` of the filter nodes does not hold. The filter then starts up to 0.2 V from the
lock voltage and settles through the warm-up and servo pairs, which moves the pump current
and the servo's zero.

## 3 Attempts

At commit d3a9acd a repeat at a code took the node voltages of the first run at that code as
nodesets, to save the gmin and source stepping. In tt sample 8 and fast sample 7 those node
voltages came from a failed point, yet the last repeat at each of those codes started with
VCTRL on its `.ic`. Tt sample 8 then read -4.81 ps at code 8 against -18.92 ps in the CI run, on the line
through its codes 6 (+1.32 ps) and 5 (+4.38 ps), and it still settled on code 6.

Nodesets from code 8 reached the same point at code 5 of tt sample 1 but still needed gmin and
source stepping, and with the DAC bits and the servo shift included they lost the point, so they
are not carried between codes.

A run whose own operating point fails is not run again. Commit f8169b1 tried that, from the
failed point's node voltages as nodesets, and the first run at code 8 of tt sample 4 and of
fast sample 4 failed the same way a second time, which cost 68 s each, so commit 083477e took
it out again. A repeat whose stored nodesets leave source stepping failed is run again
without them.

With a good point at code 6, tt sample 4 settles on code 6 (+0.93 ps) instead of code 7
(-2.28 ps), in the run at commit 833d645.

## 4 Fix

Every pump-side deck of the edge setting (benches/solver.py, EDGE) now has `rshunt=1e12`, so every
node has 1 Tohm to ground. On the code-8 deck of tt sample 4 from the CI run of fcd5cf5, the
operating point then converges by dynamic gmin stepping and the transient starts with VCTRL on its
`.ic` (0.4025 V), where the deck without the shunt started at 0.3018 V. The shunt carries under
1 pA, so it moves no pump charge that the bench resolves.

A deck whose operating point still fails source stepping now fails its bench, because
benches/ngspice.py counts "source stepping failed" as an ngspice error. A trim repeat from stored
nodesets that fails this way is run once more without them, as before.

In `signoff sim signoff/pll.toml trim --corner tt --samples 4` on the working tree of this fix,
no deck failed its operating point. Tt sample 4 settled on code 6 (+0.96 ps), as the repeats from
a good point had found.

In the clean-clone CI run of commit 2571054 no log of any bench or fault run reports a failed
source stepping, and tt sample 4 again settled on code 6 (+0.96 ps).
