# cp: dummy buffer offset from the mismatch current

## 1 Case

The first dummy buffer, a pair of one-stage OTAs (NMOS and PMOS input) driving the dummy node
directly, gave an offset of 90 mV at VCP 0.25 V and 57 mV at 0.85 V in benches/blocks/cp.sp at tt.

## 2 Cause

With UP and DN both steered to the dummy node, the buffer must absorb the difference of the two
currents, several microamperes at code 8 and up to 30 uA at code 0. The OTAs offered only 0.3 to
0.5 mS, so every microampere cost several millivolts.

## 3 Fix

A common-source output stage with a Miller capacitor was added, and the pairs were narrowed to
widen the common output range. An NMOS output device failed at VCP 0.85 V, because its gate had to
sit below the NMOS pair's tail, so the stage is a PMOS device (gate near 0.65 V) with a 40 uA NMOS
sink. The same bench gives at most 10 mV at tt. At slow and 0.85 V and at fast and 0.25 V the
offset still exceeds 10 mV, because the pump's own mismatch current there pushes the shared output
to the edge of one OTA's range. On the landed cells the pump bench read 9.9 mV at tt, 23.4 mV at
slow (VCP 0.85 V) and 19.8 mV at fast (VCP 0.25 V), and up to 16.9 mV over the 8 samples at tt.

## 4 Status

The landed buffer stays and the row stays missed. With the six-unit DAC step it reads 22.6 mV at
fast, 19.1 mV at slow, 11.3 mV at tt and 17.3 mV over the samples at tt. Attempt 1 meets the row
but moves the loop's error at slow below the DAC's reach.

## 5 Attempts

The attempts are listed in the following table. They were made on the pump with the centred Icp and
the five-unit DAC step (cp-current-centre.md), and run on the pump bench and on the trim bench with
nominal devices (`python3 benches/trim.py --corner C`).

| No. | Change | Offset tt / slow / fast (mV) | Largest over 8 samples (mV) | Trim bench at code 8 | Outcome |
|---|---|---|---|---|---|
| 0 | Shared-output buffer of the landed cell | 11.3 / 18.5 / 22.6 | 17.3 (tt) | -3.41 ps at tt, -13.77 ps at slow | reference |
| 1 | Folded cascoded summing stage with 1.2 pF Miller and 3.1 kohm zero | 3.1 / 2.0 / 3.9 | 8.5 (fast) | -4.27 ps at tt, spur at code 8 -83.9 dBc (-106.0 without it), stopped after code 6 (+0.62 ps), not finished. At slow -15.92 ps, spur -88.2 dBc (-97.5 without it), saturated with code 0 at +4.71 ps still asking down, 581 s | meets the row. Error at slow 5.3 ps from the landed cells' -10.58 ps, not taken, fast not run |

Attempt 1 is the folded stage of cp-buffer-window-ends.md and cp-buffer-stability.md with its
current sources on the landed pump's bias. The pump bench needed nodesets for the folded nodes and
1 pS from every node to ground, because a DC sweep of some samples stopped on a singular matrix in
the filter's resistor while gmin stepping. With 150 ps pulses on UP and DN every 6.67 ns and VCP at
0.55 V (tt), its dummy node stays within 3 mV of VCP against a 17 mV dip with the shared output,
and the net charge per cycle was -1.24 fC against -1.31 fC.
