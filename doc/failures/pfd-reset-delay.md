# pfd: reset pulse outside 120 to 200 ps over the corners

## 1 Failure

With a poly resistor in series with the reset gate's output, benches/blocks/pfd.sp gave a reset
pulse (T_D) of 112.3 ps at fast and 200.8 ps at slow. The resistor set only 14 to 21 % of T_D,
and the gate delays of the reset loop alone spread by more than the 80 ps window.

## 2 Cause

T_D is the low time of the slave node. It runs from the slave falling, through the rup and fdn
inverters and the reset gate, to the reset PMOS pulling the slave high again. These gate delays
are about twice as long at slow (ss, 1.14 V, 125 C) as at fast (ff, 1.26 V, -40 C), so no delay
element that spreads the same way can bring both corners inside the window.

## 3 Attempts

Each attempt was run with the PFD bench deck (benches/pfd.py) in the loads of analog/pll.spice.
The figures below are T_D at tt, slow and fast.

| No. | Change | tt (ps) | slow (ps) | fast (ps) |
|-----|--------|---------|-----------|-----------|
| 1 | Resistor replaced by a starved sink (8 units of 4u/2u) fed by a beta-multiplier reference | 208.9 | 255.5 | 168.8 |
| 2 | Same sink with more current (12 and 20 units) | 167.5, 144.6 | 223.0, 198.7 | 126.5, 102.7 |
| 3 | Starved node isolated from RSTB and buffered by two inverters, sink not starved | 221.3 | 308.5 | 156.8 |
| 4 | Slave reset PMOS 16u, rup and fdn pull-ups 10u, reset stack 12u, master reset inverter skewed high, 10 units | 168.6 to 179.6 | 178.3 to 187.3 | 144.0 to 145.1 |

Attempt 1 ran the whole bench at 1 ps. Attempts 2 and 3 kept the bench's deck but measured one
cycle at a 2 ps step. Attempt 3 was dropped, because the two buffer stages cost more than the
starving saved. Attempt 4 is the design, and its figures are those of the pfd bench run by
signoff sim (both measured cycles). Attempt 3 was read with the reworked pump (9u and 8u
switches) in place of the pump on this branch. With that pump, attempt 4 read 164, 180 and
147 ps in the same short deck. After the arbiter's input pair was widened (sarb-random-offset.md),
the pfd bench read 164.1 to 176.4 ps at tt, 170.4 to 180.0 ps at slow and 142.0 to 142.7 ps at
fast.

## 4 Fix

The beta multiplier's current rises with temperature, while the slow corner is hot and the fast
corner cold. A T_D set by this current therefore shrinks at slow and grows at fast, which cancels
part of the gate-delay spread. This only works when the reset gate's falling edge reaches the
slave reset PMOS early, so that PMOS was made wide and the rup and fdn pull-ups were widened to
shorten the fixed part of the loop.

Two hazards were found on the way. With more starving the master reset lost a race against the
slave. RSTB fell only to about 0.4 V before the slave released it, the master node stayed at
0.9 V and UP rose again in the same cycle. The master reset inverter is now skewed to trip high
and the master pull-downs are 2u wide, so the master is cleared before RSTB returns. The
reference was also first switched off with EN low. After EN rose it did not start within the
15 ns bench, and the PFD never reset. The reference now runs whenever VDD is up.

## 5 Open

The compensation pairs temperature against process and supply, so it fails at the crossings.
The pfd bench read 327 to 354 ps at ss, 1.14 V and -40 C and 94.6 to 95.6 ps at ff, 1.14 V and
125 C (signoff sim with --at on the slow and fast corners, before the arbiter was widened). The crossing of passives against
transistors was not run with the bench. A delay that tracks process and supply as well as
temperature is still needed.

UPB and DNB now rise from 5 ps before to 10 ps after UP and DN fall, where the older design kept
them 10 to 20 ps ahead.

## Standing

The revision described here is not in the landed cell. It moved the loop's static phase error
beyond the trim's reach, so the earlier cell is kept (loop-static-error-block-revisions.md).
