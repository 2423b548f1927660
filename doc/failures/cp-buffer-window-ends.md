# cp: dummy buffer offset at the ends of the window

## 1 Case

The pump bench (`signoff sim signoff/pll.toml pump`) read a buffer offset of 5.9 mV at tt, 10.3 mV
at slow (VCP 0.85 V) and 12.8 mV at fast (VCP 0.25 V) against 10 mV, and up to 19.7 mV at slow and
21.2 mV at fast over the eight mismatch seeds.

## 2 Cause

The NMOS and PMOS input pairs shared one output node (amp), which the PMOS output device holds at
VDD less its own Vsg, from 0.57 V at slow to 0.72 V at fast. At fast and VCP 0.25 V the PMOS pair's
output device had under 0.1 V across it and left saturation before its diode side did, and at slow
and VCP 0.85 V the NMOS pair did the same. The 1 um by 1 um PMOS pair could not carry its tail
current at a useful Vsg, so its tail sat in triode across the window, and the small pairs set a
random offset of 3 to 4 mV at 1 sigma.

## 3 Status

The revision is not in the landed cell, because it moved the loop's static phase error beyond the
trim's reach (loop-static-error-block-revisions.md). Its first version oscillated in transient
(cp-buffer-stability.md).

## 4 Attempts

The attempt is listed in the following table with the largest offset over VCP 0.25 to 0.85 V in the
pump bench.

| No. | Change | tt (mV) | slow (mV) | fast (mV) | Outcome |
|---|---|---|---|---|---|
| 0 | Shared output node | 5.9 | 10.3 | 12.8 | misses at slow and fast |
| 1 | Both pairs folded into one cascoded summing stage: the NMOS pair (8/2 um) into PMOS fold nodes about 0.25 V below VDD, the PMOS pair (2 x 16/2 um) into NMOS fold nodes near 0.15 V | 2.7, 8 seeds 1.2 to 6.9 | 1.2, 8 seeds 0.4 to 5.7 | 3.4, 8 seeds 1.5 to 7.8 | meets, not kept |
