# trim: the DAC's lower end is short at slow

## 1 Case

In the clean-clone CI run of the landed cells, four of the eight mismatch samples of the trim bench
at slow reached code 0 with the arbiter still asking for less UP current, so the trim fell back to
code 8 at -12.2 to -17.2 ps. The nominal run (`python3 benches/trim.py --corner slow`) read
-10.58 ps at code 8 and +1.75 ps at code 0, still asking down, and saturated.

## 2 Cause

A LSB was three source units (2.5 % of Icp) and moved the error at slow by about 1.5 ps, so eight
codes reached about 12 ps below code 8. The error at code 8 at slow lies about 11 ps below zero on
nominal devices and up to 17 ps below on the samples, and the arbiter does not ask up before the
error is +2.8 to +6.1 ps (slow, nominal).

## 3 Fix

Attempt 2 is in the cell. Every sample at slow settles inside the DAC's range with spe_trim_ps
within -3.3 to +9.6 ps, inside the 10 ps stretch limit, and the reference spur after trim is
-102.3 dBc or lower. The step is twice the plan's 2.5 % of Icp, so the settled error moves by up to
3.5 ps a code at slow. The DNL at slow is close to its 0.25 LSB limit and exceeds it on some
samples, because every source sags as the current on PUP grows at VCP 0.85 V (cp-flatness.md). Code
15 lies 24.9 % above code 8 at slow, against 12.6 % with three units a LSB.

The trim bench gives the pump's bias and dummy-buffer nodes nodeset hints (benches/trim.py
cell_lines). Without them the first code 8 deck of sample 6 at fast found no operating point (gmin
and source stepping failed, the transient operating point was used) and read -175.4 ps with the
servo still moving FB by 27.5 ps. The sample then read +4.62 ps at code 7, asking up, returned to
code 8 and stopped on the servo's 0.25 ps bound without a figure. In the clean-clone CI run of
commit 6cdd70f no deck of the 24 samples at tt, slow and fast falls back to the transient operating
point, and sample 6 at fast reads +0.94 ps at code 8 and stays there.

## 4 Attempts

The attempts are listed in the following table. Both were run with the centred Icp of
cp-current-centre.md, keep the current at code 8 and reverse no code at any corner. The code range
(at tt) and the DNL come from the pump bench.

| No. | Change | Code 0 / code 15 at tt | DNL tt / slow / fast (LSB) | Outcome |
|---|---|---|---|---|
| 1 | Five units a LSB (4.2 % of Icp), UP source 96 to 80 units, switches 0.8 um a LSB | -33 % / +28 % | 0.017 / 0.19 / 0.006, 0.18 to 0.24 over the 8 samples at slow | sample 5 at slow saturates |
| 2 | Six units a LSB (5 % of Icp), UP source 72 units, switches 1 um a LSB | -40 % / +34 % | 0.021 / 0.225 / 0.007, 0.21 to 0.27 over the 8 samples at slow (not judged) | every sample settles, in the cell |

The trim bench with nominal devices (`python3 benches/trim.py --corner C`) gave the following error
at code 8, error per code, settled code, spe_trim_ps and wall time.

| Corner | Attempt 1 | Attempt 2 |
|--------|-----------|-----------|
| tt     | -3.41 ps, 2.7 ps a code, code 6, +1.85 ps, 286 s  | -3.06 ps, 3.2 ps a code, code 7, +0.10 ps, 216 s  |
| slow   | -13.77 ps, 2.8 ps a code, code 2, +2.83 ps, 418 s | -13.39 ps, 3.5 ps a code, code 3, +3.24 ps, 418 s |
| fast   | -0.52 ps, 2.0 ps a code, code 7, +1.51 ps, 351 s  | -0.25 ps, 2.4 ps a code, code 8, -0.25 ps, 315 s  |

The 8 mismatch samples at slow (`signoff sim -j 2 signoff/pll.toml trim --corner slow`) gave the
following error at code 8, settled code, spe_trim_ps and wall time. Samples 3 and 4, which fell
back in the CI run of the landed cells, settle with both attempts.

| Sample | Attempt 1 | Attempt 2 |
|--------|-----------|-----------|
| 1      | -7.97 ps, code 2, +9.15 ps, 493 s   | -7.62 ps, code 3, +9.57 ps, 519 s   |
| 2      | -8.74 ps, code 5, -1.38 ps, 376 s   | -8.33 ps, code 6, -2.47 ps, 306 s   |
| 3      | -18.54 ps, code 2, -1.26 ps, 564 s  | -18.17 ps, code 3, -0.87 ps, 453 s  |
| 4      | -15.58 ps, code 3, -3.12 ps, 456 s  | -15.19 ps, code 4, -3.33 ps, 412 s  |
| 5      | -20.85 ps, saturated at code 8, failed | -20.49 ps, code 1, +3.93 ps, 629 s |
| 6      | -10.79 ps, code 3, +3.23 ps, 474 s  | -10.39 ps, code 4, +2.80 ps, 476 s  |
| 7      | -11.78 ps, code 4, -1.04 ps, 485 s  | -11.43 ps, code 5, -1.74 ps, 319 s  |
| 8      | -15.15 ps, code 2, +1.40 ps, 503 s  | -14.75 ps, code 3, +1.79 ps, 503 s  |

With attempt 1 sample 5 reached code 0 at +2.12 ps, still asking down, and fell back to code 8. Its
run then stopped with an error, because the servo moved FB by 0.250 ps between its last two pairs
against the 0.25 ps bound, and printed no figure. With attempt 2 it asks down at code 1 (+3.93 ps)
and up at code 0 (+8.48 ps). Sample 1 settles near +10 ps with both, because its arbiter asks down
up to +9.15 ps at code 2 and up only at +12.59 ps (attempt 1), and asks down up to +9.57 ps with
attempt 2.

The 8 samples at tt and fast with attempt 2 (`signoff sim -j 2 signoff/pll.toml trim --corner
tt,fast`, fast without sample 6) read -8.07 to +0.68 ps at code 8, codes 4 to 8, spe_trim_ps -3.22
to +6.46 ps and 162 to 272 s at tt, and -4.56 to +3.01 ps, codes 5 to 9, -0.27 to +5.27 ps and 219
to 373 s at fast, with no sample saturated.
