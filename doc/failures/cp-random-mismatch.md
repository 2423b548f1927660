# cp: random UP against DN mismatch

## 1 Case

The pump bench over eight mismatch seeds gave a random UP against DN mismatch of 3.22 % at tt and
3.63 % at fast (mean plus 3 sigma) against 3 %, with a 1 sigma spread of 0.73 % at tt.

## 2 Cause

UP and DN both follow VBP, so the bias diode cancels, and what remains is the ratio of the UP
source (120 units of 8/2 um at code 8) to the DN path. The DN path ran through a PMOS mirror of 16
units and an NMOS reference of only 4 units at 19 uA, and these two small devices set most of the
spread.

## 3 Fix

Attempt 1 fixes the row, and the systematic UP against DN error at code 8 fell from +0.98 % to
+0.35 % at tt. The revision is not in the landed cell, because it moved the loop's static phase
error beyond the trim's reach (loop-static-error-block-revisions.md).

## 4 Attempts

The attempt is listed in the following table with the pump bench's mismatch at code 8 and VCP
0.55 V (nominal, 1 sigma over 8 seeds, mean plus 3 sigma).

| No. | Change | tt (%) | slow (%) | fast (%) |
|---|---|---|---|---|
| 1 | NMOS side at 74 uA through 64 PMOS units and an NMOS reference of 17 units, DN sink 31 units | +0.35, 0.47, 1.77 | -0.19, 0.38, -1.30 | +0.29, 0.56, 1.99 |
