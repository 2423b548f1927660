# trim: the DAC's lower end is short at slow

## 1 Failure

In the clean-clone CI run of the landed cells, four of the eight mismatch samples of the trim
bench at slow reached code 0 with the arbiter still asking for less UP current, so the trim fell
back to code 8 at -12.2 to -17.2 ps. The nominal slow run does the same. Run again here
(`python3 benches/trim.py --corner slow`), it read -10.58 ps at code 8 and +1.75 ps at code 0,
where the arbiter still asked down, and it saturated.

## 2 Cause

The DAC had three source units a LSB (2.5 % of Icp), and one code moved the error at slow by
about 1.5 ps, so eight codes reached about 12 ps below code 8. The error at code 8 at slow lies
about 11 ps below zero on nominal devices and up to 17 ps below on the samples. The arbiter does
not ask up before the error is a few ps positive (between +2.8 and +6.1 ps at slow, nominal),
which adds to the distance the trim must cover.

## 3 Attempts

Attempt 1 makes a LSB five units (4.2 % of Icp). The UP source drops from 96 to 80 units, so the
current at code 8 is unchanged, and the DAC's steering and dump switches grow to 0.8 um a LSB.
It was run together with the centred Icp of cp-current-centre.md. Code 0 lies at -33 % and code
15 at +28 % (tt). The DAC rows stay met: no reversal at any corner, and a DNL of 0.19 LSB at
slow (0.18 to 0.24 over the 8 samples at slow), 0.017 at tt and 0.006 at fast.

The trim bench with nominal devices gave the following.

| Corner | Error at code 8 (ps) | ps a code | Settled code | spe_trim_ps | Wall time (s) |
|--------|----------------------|-----------|--------------|-------------|---------------|
| tt     | -3.41                | 2.7       | 6            | +1.85       | 286           |
| slow   | -13.77               | 2.8       | 2            | +2.83       | 418           |
| fast   | -0.52                | 2.0       | 7            | +1.51       | 351           |

The 8 mismatch samples at slow (`signoff sim -j 2 signoff/pll.toml trim --corner slow`) gave the
following.

| Sample | Error at code 8 (ps) | Settled code | spe_trim_ps | Saturated | Wall time (s) |
|--------|----------------------|--------------|-------------|-----------|---------------|
| 1      | -7.97                | 2            | +9.15       | no        | 493           |
| 2      | -8.74                | 5            | -1.38       | no        | 376           |
| 3      | -18.54               | 2            | -1.26       | no        | 564           |
| 4      | -15.58               | 3            | -3.12       | no        | 456           |
| 5      | -20.85               | 8            | none        | yes       | failed        |
| 6      | -10.79               | 3            | +3.23       | no        | 474           |
| 7      | -11.78               | 4            | -1.04       | no        | 485           |
| 8      | -15.15               | 2            | +1.40       | no        | 503           |

Samples 3 and 4, which fell back in the CI run of the landed cells, now settle. Sample 5 reached
code 0 at +2.12 ps with the arbiter still asking down, so it fell back to code 8. Its run then
stopped with an error, because the servo moved FB by 0.250 ps between its last two pairs at code
8 against the bench's 0.25 ps bound, so it printed no figure. Sample 1 settled at +9.15 ps,
because its arbiter asked down up to +9.15 ps at code 2 and asked up only at +12.59 ps.

Attempt 2 makes a LSB six units (5 % of Icp), with the UP source at 72 units and switches of 1
um a LSB. Code 0 lies at -40 % and code 15 at +34 % (tt). No code reverses at any corner, and
the DNL is 0.225 LSB at slow, 0.021 at tt and 0.007 at fast. Over the 8 samples at slow the DNL
spans 0.21 to 0.27 LSB, which the row (nominal devices) does not judge. The trim bench with
nominal devices gave the following.

| Corner | Error at code 8 (ps) | ps a code | Settled code | spe_trim_ps | Wall time (s) |
|--------|----------------------|-----------|--------------|-------------|---------------|
| tt     | -3.06                | 3.2       | 7            | +0.10       | 216           |
| slow   | -13.39               | 3.5       | 3            | +3.24       | 418           |
| fast   | -0.25                | 2.4       | 8            | -0.25       | 315           |

The 8 mismatch samples at slow (`signoff sim -j 2 signoff/pll.toml trim --corner slow`) gave the
following.

| Sample | Error at code 8 (ps) | Settled code | spe_trim_ps | Saturated | Wall time (s) |
|--------|----------------------|--------------|-------------|-----------|---------------|
| 1      | -7.62                | 3            | +9.57       | no        | 519           |
| 2      | -8.33                | 6            | -2.47       | no        | 306           |
| 3      | -18.17               | 3            | -0.87       | no        | 453           |
| 4      | -15.19               | 4            | -3.33       | no        | 412           |
| 5      | -20.49               | 1            | +3.93       | no        | 629           |
| 6      | -10.39               | 4            | +2.80       | no        | 476           |
| 7      | -11.43               | 5            | -1.74       | no        | 319           |
| 8      | -14.75               | 3            | +1.79       | no        | 503           |

Sample 5 now settles at code 1, where its arbiter asked down at +3.93 ps, and up at code 0
(+8.48 ps). Sample 1 still settles near +10 ps, because its arbiter asks down up to +9.57 ps.

The 8 samples at tt and fast (`signoff sim -j 2 signoff/pll.toml trim --corner tt,fast`) gave
the following.

| Corner | Error at code 8 (ps) | Settled codes | spe_trim_ps    | Saturated | Wall time (s) |
|--------|----------------------|---------------|----------------|-----------|---------------|
| tt     | -8.07 to +0.68       | 4 to 8        | -3.22 to +6.46 | none      | 162 to 272    |
| fast   | -4.56 to +3.01       | 5 to 9        | -0.27 to +5.27 | none      | 219 to 373    |

The fast row covers samples 1 to 5, 7 and 8. In sample 6 at fast the operating point of the
first code 8 deck was not found (gmin and source stepping failed, the transient operating
point was used), and that deck read -175.4 ps with the servo still moving FB by 27.5 ps. The
same sample read +4.62 ps at code 7, where the arbiter asked up, so the trim returned to code
8 and the run stopped on the servo's 0.25 ps bound without a figure.

The trim bench now gives the pump's bias and dummy-buffer nodes nodeset hints (benches/trim.py
cell_lines). With them, source stepping finds the operating point of that deck, and no deck of
the 24 samples at tt, slow and fast falls back to the transient operating point in the
clean-clone CI run of commit 6cdd70f. Sample 6 at fast then reads +0.94 ps at code 8 and stays
there.

## 4 Standing

Attempt 2 is in the cell. Every sample at slow settles inside the DAC's range, and spe_trim_ps
lies within -3.3 to +9.6 ps over them, inside the stretch limit of 10 ps. The reference spur
after trim is -102.3 dBc or lower. The step is twice the plan's 2.5 % of Icp, so the settled
error moves by up to 3.5 ps a code at slow. The DNL at slow (0.225 LSB) is close to its 0.25 LSB
limit and exceeds it on some samples, because every source sags as the total current on PUP
grows at VCP 0.85 V (cp-flatness.md). The code 15 current now lies 24.9 % above code 8 at slow,
against 12.6 % with three units a LSB.
