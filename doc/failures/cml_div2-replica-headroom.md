# cml_div2: matched clock replica starved the bias mirror

## 1 Failure

The first switch replica in stage 1 was matched to the clock switches (w=1.25u against 5 um switches at a
quarter of the 16-finger tail each). On a scratch deck of the three stages with ideal 12 uA references at
cold_slow (ss, 1.14 V, -40 C, wcs passives) and a 150 ohm stand-in at 5.3 GHz and 0.13 V a side, CKB sat at
1.058 V, the chain drew 0.85 mA where about 1.0 mA was meant, and stage 1 moved by 4 mV.

## 2 Cause

A matched replica puts CKB one switch Vgs above the tail's diode, about 1.06 V at ss and -40 C. XMBM then
has 0.08 V across it, leaves saturation and passes less than the reference, so the tail current falls with it.

## 3 Fix

The replica is 5 um wide and carries the reference alone, a tenth of the switches' current density. The
tail then sits about 0.1 V below its diode at the all-equal state, and CKB drops to 0.98 V at cold_slow.

## 4 Attempts

The attempts are listed in the following table. Each ran on the scratch deck at cold_slow with 12 uA.

| Replica width | CKB (V) | Stage 1 at 5.3 GHz      |
|---------------|---------|-------------------------|
| 1.25 um       | 1.058   | 4 mV, no FB             |
| 2.5 um        | 1.023   | 10 mV, no FB            |
| 5 um          | 0.984   | 23 mV, no FB (too slow) |
| 10 um         | 0.946   | 42 mV, no FB (too slow) |

At 4.3 GHz the 5 um replica divided by 32. The 5.3 GHz case needed the faster stage of
doc/failures/cml_div2-stage1-speed.md.
