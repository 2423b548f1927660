# cp: random UP against DN mismatch

## 1 Failure

The pump bench over eight mismatch seeds gave a random UP against DN mismatch of 3.22 % at
tt and 3.63 % at fast (mean plus 3 sigma) against 3 %. The 1 sigma spread was 0.73 % at tt.

## 2 Cause

UP and DN both follow VBP, so the bias diode cancels. What remains is the ratio of the UP
source (120 units of 8/2 um at code 8) to the DN path. The DN path ran through a PMOS mirror
of 16 units and an NMOS reference of only 4 units at 19 uA, and these two small devices set
most of the spread.

## 3 Fix

The NMOS side now runs at 74 uA, through 64 PMOS units and an NMOS reference of 17 units.
The DN sink has 31 units, so the systematic UP against DN error at code 8 fell from +0.98 % to
+0.35 % at tt.

## 4 Results

The pump bench gives the mismatch at code 8 and VCP 0.55 V in the table below.

| Corner | Nominal (%) | 1 sigma, 8 seeds (%) | Mean plus 3 sigma (%) |
|--------|-------------|----------------------|-----------------------|
| tt     | +0.35       | 0.47                 | 1.77                  |
| slow   | -0.19       | 0.38                 | -1.30                 |
| fast   | +0.29       | 0.56                 | 1.99                  |

## Standing

The revision described here is not in the landed cell. It moved the loop's static phase error
beyond the trim's reach, so the earlier cell is kept (loop-static-error-block-revisions.md).
