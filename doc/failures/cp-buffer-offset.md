# cp: dummy buffer offset from the mismatch current

## 1 Failure

The first dummy buffer was a pair of one-stage OTAs (NMOS and PMOS input) driving the dummy node
directly. The run of benches/blocks/cp.sp at tt gave an offset of 90 mV at VCP 0.25 V and
57 mV at 0.85 V.

## 2 Cause

With UP and DN both steered to the dummy node, the buffer must absorb the difference of the two
currents, several microamperes at code 8 and up to 30 uA at code 0. The OTAs offered only
0.3 to 0.5 mS, so every microampere cost several millivolts.

## 3 Fix

A common-source output stage with a Miller capacitor was added. An NMOS output device failed
first at VCP 0.85 V, because its gate had to sit below the NMOS pair's tail. The final stage is a
PMOS device (gate near 0.65 V) with a 40 uA NMOS sink, and the pairs were narrowed to widen the
common output range. The same bench now gives at most 10 mV at tt. The slow corner at 0.85 V and
the fast corner at 0.25 V still exceed 10 mV, because the pump's own mismatch current there
pushes the shared output to the edge of one OTA's range.

## 4 Attempts on the landed pump

The pump bench on the landed cells read 9.9 mV at tt, 23.4 mV at slow (VCP 0.85 V) and 19.8 mV
at fast (VCP 0.25 V), and up to 16.9 mV over the 8 samples at tt. Each attempt below was made
on the pump with the centred Icp and the five-unit DAC step (cp-current-centre.md), and run on
the pump bench and on the trim bench with nominal devices.

| No. | Change                                                                 | Offset tt/slow/fast (mV) | Largest over 8 samples (mV) |
|-----|------------------------------------------------------------------------|--------------------------|-----------------------------|
| 0   | Shared-output buffer of the landed cell                                | 11.3 / 18.5 / 22.6       | 17.3 (tt)                   |
| 1   | Folded cascoded summing stage with 1.2 pF Miller and 3.1 kohm zero     | 3.1 / 2.0 / 3.9          | 8.5 (fast)                  |

Attempt 1 meets the row at every corner and sample. The folded stage is the one described in
cp-buffer-window-ends.md and cp-buffer-stability.md, with its current sources drawn from the
landed pump's bias. The pump bench needed nodesets for the folded nodes and 1 pS from every
node to ground, because a DC sweep of some samples stopped on a singular matrix in the filter's
resistor while gmin stepping.

With pulses of 150 ps on UP and DN every 6.67 ns and VCP held at 0.55 V (tt), the dummy node of
attempt 1 stays within 3 mV of VCP, against a 17 mV dip with the shared-output buffer. The net
charge per cycle was -1.24 fC against -1.31 fC.

The trim bench (`python3 benches/trim.py --corner C`) gave the error at code 8 below.

| Corner | Without the attempt (ps) | Attempt 1 (ps) | Spur at code 8, attempt 1 (without) (dBc) | Trim                               |
|--------|--------------------------|----------------|-------------------------------------------|------------------------------------|
| tt     | -3.41                    | -4.27          | -83.9 (-106.0)       | stopped after code 6 (+0.62 ps), not finished     |
| slow   | -13.77                   | -15.92         | -88.2 (-97.5)        | saturated, code 0 at +4.71 ps still asks down     |

The slow run took 581 s. At slow the error moved 5.3 ps from the landed cells' -10.58 ps, and
the trim ran out of codes, so attempt 1 was not taken and the fast corner was not run.

## 5 Standing

The landed buffer stays in the cell and the row stays missed. With the six-unit DAC step of the
cell it reads 22.6 mV at fast, 19.1 mV at slow, 11.3 mV at tt and 17.3 mV over the samples at
tt. The folded stage meets the row but moves the loop's error at slow below the DAC's reach.
