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

The offset deck was also run with the length or the threshold of one device stepped by hand
(nominal devices, a finer bisection, runs not kept). A threshold step on an input device moved
the offset about twice as much as the same step on a regenerative device, and the kit's length
mismatch (an absolute 2 nm) moved it very little. A longer channel therefore gains only through
its area, while a wider input pair also shortens the decision.

## 3 Attempts

Every attempt was run on the sarb bench (`signoff sim signoff/pll.toml sarb --corner tt`, 8
samples at tt). The following table gives the sigma of the 8 seeds and the nominal offset at
tt, which the bisection resolves to 0.094 ps.

| No. | Change from the first cut | Sigma (ps) | Nominal offset (ps) |
|-----|---------------------------|------------|---------------------|
| 1  | First cut | 1.017 | 0.516 (largest over tt, slow and fast) |
| 2  | Regenerative NMOS 4u, cross-coupled PMOS 2u | 0.974 | 1.172 (same) |
| 3  | Attempt 2 with the input pair at 4u | 0.694 | 0.328 (same) |
| 4  | Input pair l=0.16u | 0.995 | 0.047 |
| 5  | Regenerative NMOS l=0.2u | 1.001 | 0.047 |
| 6  | Input pair 2.5u | 0.934 | 0.047 |
| 7  | Input pair 2.5u, regenerative NMOS l=0.18u | 0.887 | 0.047 |
| 8  | Regenerative NMOS 3u, l=0.2u | 0.968 | 0.047 |
| 9  | Regenerative NMOS 4u, l=0.26u | 1.022 | 0.141 |
| 10 | Input pair 2.5u, regenerative NMOS 3u, l=0.2u | 0.861 | 0.047 |
| 11 | Input pair 2.25u, regenerative NMOS 3u, l=0.2u | 0.915 | 0.047 |
| 12 | Input pair 2.5u, regenerative NMOS 2.5u | 0.900 | 0.047 |

Attempt 3 moved the loop's static error at code 8 and slow from -10.6 to -18.4 ps
(loop-static-error-block-revisions.md), so attempts 4 to 12 keep the input pair's gate load
close to the first cut's. The trim bench (`python3 benches/trim.py --corner C --dir
build/trim_C`, nominal devices, one thread) was run on the first cut and on four of them. The
next table gives the error at code 8 (spe_fallback_ps), the settled code and the error there
(spe_trim_ps).

| No. | Corner | Error at code 8 (ps) | Settled code | Error after trim (ps) | Wall (s) |
|-----|--------|----------------------|--------------|-----------------------|----------|
| 1  | tt   | -1.952  | 5 | +2.692 | 271 |
| 1  | slow | -10.583 | saturated, +1.750 at code 0 | -10.583 | 497 |
| 1  | fast | +0.660  | 7 | +1.835 | 342 |
| 6  | slow | -12.405 | saturated, -0.593 at code 0 | -12.405 | 494 |
| 7  | tt   | -3.181  | 4 | +2.719 | 307 |
| 7  | slow | -12.548 | saturated, -0.789 at code 0 | -12.548 | 555 |
| 11 | tt   | -2.584  | 5 | +1.901 | 292 |
| 11 | slow | -11.619 | saturated, +0.294 at code 0 | -11.619 | 558 |
| 11 | fast | +0.304  | 7 | +1.332 | 285 |
| 12 | tt   | -3.068  | 5 | +1.356 | 300 |
| 12 | slow | -12.365 | saturated, -0.590 at code 0 | -12.365 | 486 |
| 12 | fast | -0.013  | 7 | +1.010 | 278 |

At slow the trim walks to code 0 with the arbiter still asking down in every run, the first cut
included.

The block deck (`python3 benches/ngspice.py benches/blocks/sarb.sp --corner slow --cells sarb`)
was run on attempts 1, 6, 11 and 12. Attempt 11 left the outputs less than half a supply apart
1 ns after the edges at skews of +1 and -1 ps (sweep_undecided 2), because the long
regenerative pair regenerates more slowly. ARB still came out right, but the crossings check
undecided skews. Attempts 5 and 7 to 10 share the longer regenerative pair, were not run on the
block deck and were not taken either.

| No. | Input charge, armed (fC) | Input capacitance (fF) | Decision at +1 / -1 ps (ps) | Unarmed dip (mV) | Undecided skews |
|-----|--------------------------|------------------------|-----------------------------|------------------|-----------------|
| 1  | 4.45 | 3.91 | 478 / 671 | 268 | 0 |
| 6  | 5.47 | 4.81 | 401 / 612 | 282 | 0 |
| 11 | 5.03 | 4.42 | 480 / 720 | 337 | 2 |
| 12 | 5.49 | 4.82 | 411 / 627 | 313 | 0 |

## 4 Attempt 12 in the loop

Attempt 12 met the row on its own. The input and regenerative pairs are 2.5u, which gives a sigma of
0.900 ps at tt. The nominal offset is 0.047, 0.328 and -0.047 ps at tt, slow and fast. The
input pair adds about 0.9 fF on each of UP and DN at slow, and the loop's error at code 8 moves
by -1.1 ps at tt, -1.8 ps at slow and -0.7 ps at fast against the first cut. The trim still
settles at tt and fast, on the same codes as before. At slow it saturates as it did with the
first cut, because the pump's zero and the arbiter's zero in the loop lie further apart than the
DAC's reach.

The trim bench was also run with the 8 mismatch samples at slow
(`signoff sim -j 2 signoff/pll.toml trim --corner slow`). The following table compares them
with the first cut's figures from the CI run of commit 084a329 (README). Samples 1 and 6 of the
first cut were run again (`python3 benches/trim.py` on those samples' headers, with the first
cut's arbiter in the netlist). Sample 1 walked to code 0 and fell back to -4.872 ps, and sample
6 settled at code 1 at +3.529 ps.

| Cell | Samples at code 0, still asking down | Error at code 8 (ps) | Error after trim (ps) |
|------|--------------------------------------|----------------------|-----------------------|
| First cut | 1, 3, 4, 5 and 8 | -17.2 to -4.9 | -17.2 to 3.5 |
| Attempt 12 | 1, 3, 4, 5, 6 and 8 | -18.93 to -6.71 | -18.93 to 0.06 |

Sample 6 now falls back to code 8 (-9.16 ps), and the worst sample (5) lies 1.07 ps inside the
20 ps limit of row spe_trim. The 75 MHz spur rises by 1 to 4 dB on nominal devices, to
-79.96 dBc at slow at worst (-82.96 dBc with the first cut).

The pfd bench (`signoff sim signoff/pll.toml pfd --corner tt,slow,fast`) loads the PFD with the
arbiter. With the new cell its shortest reset pulse is 107.33 ps at fast (107.76 ps with the first
cut) and 193.35 ps at slow at most (194.34 ps), and the path mismatch moves by under 0.05 ps.

The row is judged at tt only. With the samples also drawn at the other corners
(`signoff sim signoff/pll.toml sarb --corner tt,slow,fast`), the sigma is 1.32 ps at slow and
0.62 ps at fast, against 1.54 and 0.69 ps for the first cut.

## 5 Standing

Attempt 12 was not taken. With the pump's centred Icp and six-unit DAC step and the
oscillator's wider varactor bias divider in place, the 8 mismatch samples of the trim bench at
slow (`signoff sim -j 8 signoff/pll.toml trim --corner fast,slow,tt`) gave sample 5 at code 0
with the arbiter still asking down, so it fell back to code 8 at -23.33 ps, outside row
spe_trim's 20 ps. The first cut's arbiter stays in the loop, and row arbiter_random_offset
stands in signoff/pending at 1.017 ps.

