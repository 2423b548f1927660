# cml_div2: stage 1 too slow for 5.3 GHz

## 1 Failure

With the replica clock bias, stage 1 at k=2 (tail 32 fingers, loads w=2u) ran free at 1.54 to 1.63 GHz with
its clock pins balanced, so its best input frequency was near 3.2 GHz. On the scratch deck with an ideal
20 uA reference at slow and the stand-in at 5.3 GHz and 0.13 V a side, the chain divided by 54.

## 2 Cause

The load time constant does not change with k, because the loads shrink as the devices widen. The stage's
speed is set by its current density, and the free-running frequency has to lie near half the input at every
corner and crossing, from 12 uA (cold_slow) to 30 uA (hot_fast) on the landed bias.

## 3 Fix

The tail has 28 fingers per k (1.75 times the reference density) with loads of w=1.75u per k, so the swing
stays about 0.5 V at 20 uA. The clock switches are 3.5 um per k and the coupling capacitors 9 by 9 um, which
raises the clock at the gates from 0.08 to 0.10 V a side for the same source, while the load on the tank
stays near the earlier one. The divider deck reads 25.3 fF at the stage 1 input at tt, and the osc bench
at tt (`signoff sim signoff/pll.toml osc --corner tt`, commit d516c9c) gave 4.4847 to 5.1344 GHz against
4.483 to 5.132 GHz in the clean-clone CI run of commit 6cdd70f, a shift of +1.7 and +2.4 MHz.

## 4 Attempts

The attempts are listed in the following table. They ran on the scratch deck with the stand-in at 0.13 V a
side, with the 5 um replica except for the hot_fast and slow cases of the first two rows (1.25 um). Ratio
32 means that the chain divided, "free" that stage 1 ran near its own frequency.

| Tail fingers per k | Switch, coupling | cold_slow 12 uA, 5.3 GHz | hot_fast 30 uA, 4.3 GHz | ss_bcs 27 uA, 4.3 GHz | slow 20 uA, 5.3 GHz |
|--------------------|------------------|--------------------------|-------------------------|-----------------------|---------------------|
| 16                 | 5 um, 7 um       | no FB                    | not run                 | not run               | 54.25               |
| 24                 | 5 um, 7 um       | no FB                    | 32                      | not run               | 32                  |
| 32                 | 5 um, 7 um       | 32                       | 24.0 (free)             | 21.0 (free)           | 32                  |
| 32                 | 3.5 um, 9 um     | 32                       | 20.25 (free)            | 20.0 (free)           | 32                  |
| 28                 | 3.5 um, 9 um     | 32                       | 32                      | 20.25 (free)          | 32                  |

The last row was kept. Its ss_bcs case at 4.3 GHz divides at 0.2 V a side (ratio 32), and the tank at ss_bcs
runs above 4.3 GHz with a larger swing, which the divider deck checks at that crossing.
