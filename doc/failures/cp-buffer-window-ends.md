# cp: dummy buffer offset at the ends of the window

## 1 Failure

The pump bench (`signoff sim signoff/pll.toml pump`) read a buffer offset of 5.9 mV at tt,
10.3 mV at slow (VCP 0.85 V) and 12.8 mV at fast (VCP 0.25 V) against 10 mV. Over the eight
mismatch seeds the offset reached 19.7 mV at slow and 21.2 mV at fast.

## 2 Cause

The NMOS and PMOS input pairs shared one output node (amp), which the PMOS output device holds
at VDD less its own Vsg. That voltage follows the supply, from 0.57 V at slow to 0.72 V at fast.
At fast and VCP 0.25 V the PMOS pair's output device had under 0.1 V across it and left
saturation before its diode side did. At slow and VCP 0.85 V the NMOS pair did the same. The
1 um by 1 um PMOS pair also could not carry its tail current at a useful Vsg, so its tail sat in
triode across the whole window. The small pairs set a random offset of 3 to 4 mV at 1 sigma.

## 3 Fix

Both pairs now fold into one cascoded summing stage. The NMOS pair drains into PMOS fold nodes
held about 0.25 V below VDD, and the PMOS pair drains into NMOS fold nodes near 0.15 V, so
neither pair sees the amp node. The pairs are 8/2 um (NMOS) and 2 x 16/2 um (PMOS).

## 4 Results

The pump bench gives the largest offset over VCP 0.25 to 0.85 V in the table below.

| Corner | Before (mV) | After (mV) | After, 8 seeds (mV) |
|--------|-------------|------------|---------------------|
| tt     | 5.9         | 2.7        | 1.2 to 6.9          |
| slow   | 10.3        | 1.2        | 0.4 to 5.7          |
| fast   | 12.8        | 3.4        | 1.5 to 7.8          |

The first folded version oscillated in transient, which doc/failures/cp-buffer-stability.md
describes.

## Standing

The revision described here is not in the landed cell. It moved the loop's static phase error
beyond the trim's reach, so the earlier cell is kept (loop-static-error-block-revisions.md).
