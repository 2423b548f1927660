# trim: FB from the divider's edge

## 1 Case

The trim bench took FB from a soft source through the two-inverter bench driver, while on the chip
FB leaves tspc_div4 through the divider's own last stage. The zeros of the pump and the arbiter
move with the FB edge's shape, so the code 8 error (spe_fallback) and the settled code that the
bench reported were not those of the chip.

## 2 Change

tspc_div4 now ends in two inverters of the sizes of REF's driver (2/1 um and 4/2 um), so the PFD,
arbiter and lock window see REF and FB from equal stages. With two inverting stages OUT follows Q2,
so FB rises on the rise of Q2 and rests high while EN is low.

The trim bench takes FB from tspc_div4 with its real loads (PFD, lock window, 10 fF wire). The
divider is clocked through cml2cmos, fed from the bias cell, by a 600 MHz CML source that swings
0.5 V below VDD. The servo's rule is unchanged. It moves the clock in time, and FB moves by the same
time. The divider leaves reset four clock cycles ahead of the FB edge that pairs with the first
REF edge, which now comes at 7 ns, and the edge window opens earlier by the divider's delay.

## 3 Result

The trim bench was run at tt and slow over 8 samples
(`signoff sim signoff/pll.toml trim --corner tt,slow --samples 8 -j 3`, the tree of attempts 1 to 3 over commit 23d05ff, not landed) and
compared with the clean-clone CI run of commit 44be1e2. A sample that stopped on the servo
residual still printed its code 8 error and its walk, and those are given.

The figures of each sample are listed in the following table, before and after, with the
settled code's error and spur under trim_code (the walk's last code), wall time in seconds, and
the move of the code 8 error.

| Sample and run | spe_fallback (ps) | spur_fallback (dBc) | trim_code | spe_trim (ps) | spur_trim (dBc) | wall_s | code-8 move (ps) | outcome |
|---|---|---|---|---|---|---|---|---|
| tt_sample_1 before | -7.901 | -111.2 | 5 | +1.350 | -106.3 | 116 |  | met |
| tt_sample_1 after | +1.760 | -106.3 | 8 | +1.760 | -106.3 | 317 | +9.66 | residual 0.691 ps |
| tt_sample_2 before | -3.689 | -103.6 | 6 | +2.238 | -106.9 | 116 |  | met |
| tt_sample_2 after | -2.732 | -105.8 | 7 | +1.075 | -105.4 | 248 | +0.96 | residual 0.544 ps |
| tt_sample_3 before | -1.827 | -101.3 | 7 | +1.539 | -103.3 | 113 |  | met |
| tt_sample_3 after | +2.588 | -116.1 | 8 | +2.588 | -116.1 | 283 | +4.42 | residual 0.450 ps |
| tt_sample_4 before | -5.804 | -103.0 | 6 | +0.959 | -107.9 | 109 |  | met |
| tt_sample_4 after | -9.413 | -92.1 | 5 | +1.826 | -98.0 | 235 | -3.61 | residual 0.899 ps |
| tt_sample_5 before | -2.214 | -101.2 | 7 | +0.884 | -105.7 | 172 |  | met |
| tt_sample_5 after | - | - | - | - | - | 93 | - | servo left the edge window at code 8 |
| tt_sample_6 before | -1.179 | -105.3 | 7 | +2.375 | -108.3 | 86 |  | met |
| tt_sample_6 after | -9.158 | -98.9 | 5 | +2.384 | -97.4 | 278 | -7.98 | residual 0.444 ps |
| tt_sample_7 before | -8.047 | -103.4 | 5 | +0.414 | -110.0 | 117 |  | met |
| tt_sample_7 after | -5.276 | -98.3 | 6 | +1.745 | -97.6 | 250 | +2.77 | residual 0.469 ps |
| tt_sample_8 before | -4.918 | -109.7 | 6 | +1.304 | -108.7 | 101 |  | met |
| tt_sample_8 after | -8.811 | -107.1 | 6 | -2.817 | -102.7 | 223 | -3.89 | met |
| slow_sample_1 before | -22.059 | -100.9 | 1 | +3.798 | -106.0 | 138 |  | met |
| slow_sample_1 after | -12.299 | -91.2 | 4 | +0.744 | -110.5 | 479 | +9.76 | residual 1.315 ps |
| slow_sample_2 before | -18.897 | -97.1 | 1 | +5.188 | -139.6 | 157 |  | met |
| slow_sample_2 after | -16.614 | -91.5 | 2 | +4.763 | -103.2 | 422 | +2.28 | residual 0.841 ps |
| slow_sample_3 before | -15.904 | -95.9 | 3 | +2.974 | -108.3 | 139 |  | met |
| slow_sample_3 after | -10.982 | -94.7 | 4 | +0.852 | -107.3 | 543 | +4.92 | residual 0.999 ps |
| slow_sample_4 before | -21.358 | -96.2 | 2 | +1.371 | -116.5 | 122 |  | met |
| slow_sample_4 after | -25.350 | -87.1 | 1 | +0.487 | -101.7 | 401 | -3.99 | residual 2.463 ps |
| slow_sample_5 before | -16.375 | -98.5 | 3 | +1.612 | -118.8 | 139 |  | met |
| slow_sample_5 after | -19.182 | -91.3 | 3 | -2.931 | -113.4 | 317 | -2.81 | residual 1.310 ps |
| slow_sample_6 before | -15.318 | -98.5 | 4 | -0.160 | -111.6 | 122 |  | met |
| slow_sample_6 after | -25.140 | -89.6 | 1 | +1.970 | -105.3 | 314 | -9.82 | residual 1.772 ps |
| slow_sample_7 before | -22.314 | -97.7 | 1 | +1.862 | -125.2 | 160 |  | met |
| slow_sample_7 after | -18.939 | -87.5 | 3 | -1.833 | -112.4 | 457 | +3.38 | residual 8.190 ps |
| slow_sample_8 before | -19.223 | -102.1 | 2 | +2.509 | -106.2 | 132 |  | met |
| slow_sample_8 after | -25.535 | -92.2 | 1 | -2.122 | -98.7 | 305 | -6.31 | residual 1.268 ps |

## 4 Status

Open. The landed tspc_div4 and trim bench are unchanged (review-fb-edge in signoff/pending). Over the samples that printed a code 8 error, its move averages +0.3 ps at tt (7 samples)
and −0.3 ps at slow (8 samples), so the divider's edge through an output stage equal to REF's
driver leaves no common shift. The moves scatter from −10 to +10 ps, because the servo did not
settle at code 8. Every sample but tt sample 8 stops with the servo moving FB by 0.44 to 2.5 ps
between the last two pairs at code 8, against 0.25 ps allowed, while the later codes of the walk
mostly settle within 0.25 ps. Code 8 is the first code run, and its servo starts at a shift of
zero, 10 to 25 ps from its zero at slow, where the source and driver started within a few ps.
Slow samples 2 and 7 also ended a walk code with FB about 500 ps late (code 1 and code 2, spur
near −60 dBc), which is a broken run, not an error. At tt sample 5 the servo left the edge window
in the first run at code 8. FB follows the servo's shift exactly (the error less the shift held
within 0.2 ps over every pair of tt sample 1). The next attempts are a first shift at code 8 taken
from a short run of the divider's delay in each sample, and a check that stops a run whose FB
edge leaves the pump's linear range.

The divider bench met at five of its six points with the new output stage. At fast, −40 °C and
1.14 V the top point (band 7) started with the bias cell unstarted (VREF 0.06 V, dynamic gmin
stepping failed and source stepping found that point), and the CML chain never divided. The deck
now holds the bias at its own operating point, as the loop benches do.

## 5 Attempts

The attempts are listed in the following table.

| No. | Change | Result and run | Kept for the next run |
|---|---|---|---|
| 1 | Output stage equal to REF's driver | divider met at slow, 125 °C, 1.14 V (`signoff sim signoff/pll.toml divider --corner slow --at vdd=1.14 --at temp=125`, commit 23d05ff with attempt 1, 94 s) | yes |
| 2 | Divider bench at its six points | count_errors 4 at fast, −40 °C, band 7, bias unstarted at the operating point, the other five 0 (`signoff sim signoff/pll.toml divider -j 2`, same tree, 305 s) | no |
| 3 | Bias held at its own operating point in the divider deck | fast, −40 °C, 1.14 V met, count_errors 0 at both points (`signoff sim signoff/pll.toml divider --corner fast --at vdd=1.14 --at temp=-40`, the tree of attempts 1 to 3 over commit 23d05ff, not landed, 100 s) | yes |
| 4 | Trim FB from tspc_div4 on a servo-moved CML clock | servo residual over 0.25 ps in most samples (`signoff sim signoff/pll.toml trim --corner tt,slow --samples 8 -j 3`, the tree of attempts 1 to 3 over commit 23d05ff, not landed, 1851 s on 3 cores) | yes, open |
