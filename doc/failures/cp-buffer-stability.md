# cp: folded dummy buffer oscillated

## 1 Case

With the folded summing stage the pump's statics were met, but the zero-skew deck of the lock bench
(PFD, pump, DAC and filter at VCTRL 0.48 V, tt) gave net charges that swung between -68 and +64 fC
a cycle from one code to the next. The dummy node wandered up to 190 mV from VCP, and a 20 mV step
on VCP left it ringing by 300 mV.

## 2 Cause

A loop gain run (voltage injection at the input pairs' dummy gates) gave a phase margin of -3 to 31
degrees at tt. The summing mirror (8 units of 8/2 um a side) put 2.3 pF on its gate node, a pole
near 30 MHz in half of the signal path. The wider input pairs loaded the dummy node with about
0.8 pF, which lowered the output pole, and the 0.3 pF Miller capacitor left a right-half-plane zero
near 90 MHz.

## 3 Fix

Attempt 1 fixes the buffer. After a 20 mV step on VCP the dummy node settles within 0.1 mV at every
corner, and the zero-skew deck at tt and 0.48 V reads a net charge that rises by 0.31 to 0.49 fC
with every code. The revision is not in the landed cell, because it moved the loop's static phase
error beyond the trim's reach (loop-static-error-block-revisions.md).

## 4 Attempts

The attempt is listed in the following table with the loop gain run's unity-gain frequency and
phase margin at VCP 0.25, 0.55 and 0.85 V.

| No. | Change | Unity gain tt / slow / fast (MHz) | Phase margin tt / slow / fast (deg) |
|---|---|---|---|
| 1 | Summing mirror 2 x 4/1 um a side, 3.1 kohm rppd in series with a 1.2 pF Miller capacitor, output sink doubled to 70 uA | 22, 28, 20 / 14, 22, 13 / 32, 40, 36 | 71, 70, 72 / 71, 75, 77 / 71, 67, 68 |
