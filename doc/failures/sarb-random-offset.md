# sarb: random offset above 1 ps sigma

## 1 Case

The first cut of the arbiter (input pair 2u, regenerative NMOS 2u, cross-coupled PMOS 1u) gave an
offset sigma of 1.017 ps over 8 mismatch seeds at tt in the sarb bench, so three sigma is 3.05 ps
against the 3 ps budget.

## 2 Cause

The input pair dominates. With the kit's mismatch removed from it, seeds 1 and 3 read 0.33 and
-0.05 ps instead of 1.64 and -1.83 ps. The regenerative NMOS comes second (0.89 and -0.33 ps
without it), and the PMOS devices make no difference. Stepping one device's threshold or length by
hand (nominal devices, finer bisection, runs not kept) showed that an input device moves the offset
about twice as much as a regenerative one, and the kit's length mismatch (an absolute 2 nm) very
little. A longer channel therefore gains only through its area, while a wider input pair also
shortens the decision. A wider input pair loads UP and DN, and attempt 3 moved the loop's error at
code 8 and slow from -10.6 to -18.4 ps (loop-static-error-block-revisions.md), so attempts 4 to 12
keep the input pair's gate load close to the first cut's.

## 3 Status

Attempt 12 (input and regenerative pairs 2.5u) meets the row at 0.900 ps on its own, with a nominal
offset of 0.047, 0.328 and -0.047 ps at tt, slow and fast. It adds about 0.9 fF on each of UP and
DN at slow and moves the loop's error at code 8 by -1.1 ps at tt, -1.8 ps at slow and -0.7 ps at
fast. With the samples also drawn at the other corners (`signoff sim signoff/pll.toml sarb --corner
tt,slow,fast`) the sigma is 1.32 ps at slow and 0.62 ps at fast, against 1.54 and 0.69 ps for the
first cut. The pfd bench (`signoff sim signoff/pll.toml pfd --corner tt,slow,fast`) reads a
shortest reset pulse of 107.33 ps at fast (107.76 ps with the first cut) and at most 193.35 ps at
slow (194.34 ps), and the path mismatch moves by under 0.05 ps.

The trim bench's 8 mismatch samples at slow (`signoff sim -j 2 signoff/pll.toml trim --corner
slow`) are compared with the first cut's in the following table. The first cut's figures come from
the CI run of commit 084a329. Run again on their headers with the first cut in the netlist
(`python3 benches/trim.py`), its sample 1 walked to code 0 and fell back to -4.872 ps, and sample 6
settled at code 1 at +3.529 ps.

| Cell | Samples at code 0, still asking down | Error at code 8 (ps) | Error after trim (ps) |
|------|--------------------------------------|----------------------|-----------------------|
| First cut | 1, 3, 4, 5 and 8 | -17.2 to -4.9 | -17.2 to 3.5 |
| Attempt 12 | 1, 3, 4, 5, 6 and 8 | -18.93 to -6.71 | -18.93 to 0.06 |

With attempt 12 sample 6 falls back to code 8 (-9.16 ps), and the worst sample (5) lies 1.07 ps
inside row spe_trim's 20 ps. The 75 MHz spur on nominal devices rises by 1 to 4 dB, to -79.96 dBc
at slow at worst (-82.96 dBc with the first cut).

Attempt 12 was not taken. With the centred Icp, the six-unit DAC step and the oscillator's wider
varactor bias divider in place, the trim samples at slow (`signoff sim -j 8 signoff/pll.toml trim
--corner fast,slow,tt`) left sample 5 at code 0 still asking down, so it fell back to code 8 at
-23.33 ps, outside row spe_trim. The first cut stays, and row arbiter_random_offset stands in
signoff/pending at 1.017 ps.

## 4 Attempts

The attempts are listed in the following table. Sigma is that of the 8 seeds at tt (`signoff sim
signoff/pll.toml sarb --corner tt`), and the nominal offset is at tt, resolved by the bisection to
0.094 ps. The trim figures are the error at code 8, the settled code and the error there (ps), with
the wall time (`python3 benches/trim.py --corner C --dir build/trim_C`, nominal devices, one
thread). At slow every run walked to code 0 with the arbiter still asking down. The block deck
(`python3 benches/ngspice.py benches/blocks/sarb.sp --corner slow --cells sarb`) gives the armed
input charge, the input capacitance, the decision time at +1 / -1 ps, the unarmed dip and the
undecided skews.

| No. | Change from the first cut | Sigma (ps) | Nominal offset (ps) | Trim at tt | Trim at slow | Trim at fast | Block deck at slow | Outcome |
|---|---|---|---|---|---|---|---|---|
| 1 | First cut | 1.017 | 0.516 (largest over tt, slow and fast) | -1.952, code 5, +2.692 (271 s) | -10.583, saturated, +1.750 at code 0 (497 s) | +0.660, code 7, +1.835 (342 s) | 4.45 fC, 3.91 fF, 478 / 671 ps, 268 mV, 0 | in the cell |
| 2 | Regenerative NMOS 4u, cross-coupled PMOS 2u | 0.974 | 1.172 (same) | | | | | not taken |
| 3 | Attempt 2 with the input pair at 4u | 0.694 | 0.328 (same) | | | | | loop's error moved |
| 4 | Input pair l=0.16u | 0.995 | 0.047 | | | | | not taken |
| 5 | Regenerative NMOS l=0.2u | 1.001 | 0.047 | | | | | above 1 ps |
| 6 | Input pair 2.5u | 0.934 | 0.047 | | -12.405, saturated, -0.593 at code 0 (494 s) | | 5.47 fC, 4.81 fF, 401 / 612 ps, 282 mV, 0 | not taken |
| 7 | Input pair 2.5u, regenerative NMOS l=0.18u | 0.887 | 0.047 | -3.181, code 4, +2.719 (307 s) | -12.548, saturated, -0.789 at code 0 (555 s) | | | not taken |
| 8 | Regenerative NMOS 3u, l=0.2u | 0.968 | 0.047 | | | | | not taken |
| 9 | Regenerative NMOS 4u, l=0.26u | 1.022 | 0.141 | | | | | above 1 ps |
| 10 | Input pair 2.5u, regenerative NMOS 3u, l=0.2u | 0.861 | 0.047 | | | | | not taken |
| 11 | Input pair 2.25u, regenerative NMOS 3u, l=0.2u | 0.915 | 0.047 | -2.584, code 5, +1.901 (292 s) | -11.619, saturated, +0.294 at code 0 (558 s) | +0.304, code 7, +1.332 (285 s) | 5.03 fC, 4.42 fF, 480 / 720 ps, 337 mV, 2 | outputs under half a supply apart 1 ns after the edges at +1 and -1 ps (sweep_undecided 2), because the long pair regenerates slowly. ARB came out right, but the crossings check undecided skews |
| 12 | Input pair 2.5u, regenerative NMOS 2.5u | 0.900 | 0.047 | -3.068, code 5, +1.356 (300 s) | -12.365, saturated, -0.590 at code 0 (486 s) | -0.013, code 7, +1.010 (278 s) | 5.49 fC, 4.82 fF, 411 / 627 ps, 313 mV, 0 | meets the row, not taken (section 3) |

Attempts 5 and 7 to 10 share attempt 11's longer regenerative pair, were not run on the block deck
and were not taken.
