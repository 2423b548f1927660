# sarb: random offset above 1 ps sigma

## 1 Failure

The first cut of the arbiter (input pair 2u, regenerative NMOS 2u, cross-coupled PMOS 1u) gave
an offset sigma of 1.017 ps over 8 mismatch seeds at tt in the sarb bench. Three sigma is then
3.05 ps against the 3 ps budget.

## 2 Cause

With the kit's mismatch removed from one group of devices at a time (seeds 1 and 3), the input
pair turned out to dominate. Without its mismatch the two seeds read 0.33 and -0.05 ps instead of
1.64 and -1.83 ps. The regenerative NMOS came second (0.89 and -0.33 ps without it), and the
PMOS devices made no difference.

## 3 Attempts

The figures are those of signoff sim on the sarb bench, sigma of the 8 seeds at tt and the
largest nominal offset over tt, slow and fast.

| No. | Change | Sigma (ps) | Nominal offset (ps) |
|-----|--------|------------|---------------------|
| 1 | First cut | 1.017 | 0.516 |
| 2 | Regenerative NMOS 4u, cross-coupled PMOS 2u | 0.974 | 1.172 |
| 3 | Attempt 2 with the input pair at 4u | 0.694 | 0.328 |

## 4 Fix

Attempt 3 is the design. The wider input pair adds gate load on UP and DN, so the PFD's reset
pulse was measured again with it in place.

## Standing

The revision described here is not in the landed cell. It moved the loop's static phase error
beyond the trim's reach, so the earlier cell is kept (loop-static-error-block-revisions.md).
