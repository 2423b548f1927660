# cp: folded dummy buffer oscillated

## 1 Failure

With the folded summing stage in place, the pump's statics were met, but the zero-skew deck of
the lock bench (PFD, pump, DAC and filter at VCTRL 0.48 V, tt) gave net charges that swung
between -68 and +64 fC a cycle from one code to the next. The dummy node wandered up to 190 mV
from VCP. A 20 mV step on VCP left the dummy node ringing by 300 mV.

## 2 Cause

A loop gain run (voltage injection at the input pairs' dummy gates) gave a phase margin of -3 to
31 degrees at tt. Three things added up. The summing mirror (8 units of 8/2 um on each side)
put 2.3 pF on its gate node, a pole near 30 MHz in half of the signal path. The wider input pairs
loaded the dummy node with about 0.8 pF, which lowered the output pole. The 0.3 pF Miller
capacitor left a right-half-plane zero near 90 MHz.

## 3 Fix

The summing mirror was cut to 2 x 4/1 um a side. A 3.1 kohm rppd resistor is placed in series
with the Miller capacitor, which grew to 1.2 pF. The output sink doubled to 70 uA.

## 4 Results

The loop gain run gives a unity-gain frequency and phase margin as listed below, at VCP 0.25,
0.55 and 0.85 V.

| Corner | Unity gain (MHz)   | Phase margin (deg) |
|--------|--------------------|--------------------|
| tt     | 22, 28, 20         | 71, 70, 72         |
| slow   | 14, 22, 13         | 71, 75, 77         |
| fast   | 32, 40, 36         | 71, 67, 68         |

After a 20 mV step on VCP the dummy node settles within 0.1 mV at every corner. The zero-skew
deck at tt and 0.48 V now reads a net charge that rises by 0.31 to 0.49 fC with every code.

## Standing

The revision described here is not in the landed cell. It moved the loop's static phase error
beyond the trim's reach, so the earlier cell is kept (loop-static-error-block-revisions.md).
