# lockwin: REFOK falls with FB leading at 125 C

## 1 Case

The lockwin bench (benches/lockwin.py, rows refok_fb_lead and refok_fb_lead_hot) drives the cell as
the chip does. REF comes from a 100 ps source through 50 ohm and the kit's sg13g2_buf_4 into refin,
and FB comes from tspc_div4 on cml2cmos and a 600 MHz CML clock. The bias cell, PFD, pump, DAC at
code 8, filter at 0.55 V, refdiv and arbiter are connected by the instance lines and wires of
analog/pll.spice. FB leads REF at the PFD pins by 150, 200, 250 and 300 ps for four cycles each.

With the landed cell (`signoff sim signoff/pll.toml lockwin -j 1`, commit 782261f, 18 minutes on
one thread) REFOK fell at three of the nine points, although REF never stopped. The
figures are listed in the following table.

| Point               | refok_min_pct | up_peak_min_v | count_max_v |
|---------------------|---------------|---------------|-------------|
| tt                  | 99.09         | 1.111         | 0.250       |
| slow                | 98.89         | 1.033         | 0.396       |
| fast                | 99.03         | 1.175         | 0.279       |
| tt, 1.14 V, 125 C   | 1.74          | 1.005         | 0.778       |
| tt, 1.26 V, 125 C   | 97.74         | 1.113         | 0.537       |
| slow, 1.14 V, 125 C | 98.89         | 1.033         | 0.396       |
| slow, 1.26 V, 125 C | 99.04         | 1.140         | 0.347       |
| fast, 1.14 V, 125 C | -0.07         | 0.980         | 0.920       |
| fast, 1.26 V, 125 C | 5.35          | 1.086         | 0.849       |

## 2 Cause

With FB leading, UP is only the PFD's reset pulse (T_D, 108 ps at fast and 194 ps at slow in the pfd
bench of the clean-clone CI run of commit 44be1e2). At 125 C on ff and tt
devices it no longer reaches VDD, and the UP buffer and the clear inverter pass too little of it
to XMCLR. Each clear then removes about 30 % of the count, while each FB edge adds about 30 % of
the remaining headroom, so the count settles above the output inverter's threshold within about
five cycles. At slow the longer reset pulse still clears the count.

## 3 Fix

The clear inverter is skewed high. XMVN is 0.5u by 0.52u against XMVP at 4u, so a partial dip of
upb still lifts clear far enough to turn on XMCLR. The length keeps the gate area of the earlier
2u/0.13u device on upb, because upb also drives the reset overlap gate and a lighter load moved the
window (attempt 1). The gates on UP, DN, REFI and FB are unchanged, so the loads that set the pump's
and the arbiter's zeros do not move.

The lockwin bench on the fixed cell (`signoff sim signoff/pll.toml lockwin -j 2`, commit 8e9b2b9,
106 to 129 s a run) gives the figures in the following table.

| Point               | refok_min_pct | up_peak_min_v | count_max_v |
|---------------------|---------------|---------------|-------------|
| tt                  | 99.08         | 1.110         | 0.242       |
| slow                | 99.30         | 1.033         | 0.218       |
| fast                | 99.01         | 1.175         | 0.276       |
| tt, 1.14 V, 125 C   | 99.25         | 1.004         | 0.253       |
| tt, 1.26 V, 125 C   | 99.14         | 1.113         | 0.283       |
| slow, 1.14 V, 125 C | 99.30         | 1.033         | 0.218       |
| slow, 1.26 V, 125 C | 99.21         | 1.140         | 0.254       |
| fast, 1.14 V, 125 C | 99.19         | 0.980         | 0.317       |
| fast, 1.26 V, 125 C | 99.13         | 1.085         | 0.315       |

The block deck benches/blocks/lockwin.sp was run on the fixed cell at the corners
(`python3 benches/blocks/run_all.py --corner CORNER --decks lockwin`) and at the crossings
(`python3 benches/crossings.py --decks lockwin --jobs 2`), both on commit 8e9b2b9. The landed
cell's figures come from the same command at the corners with the cell of commit 782261f and from
doc/crossings.rst (make crossings, commit 193b294). They are compared in the following table.

| Point     | Window (ns), landed | Window (ns), fixed | REFOK fall (ns), landed | REFOK fall (ns), fixed |
|-----------|---------------------|--------------------|-------------------------|------------------------|
| tt        | 0.475               | 0.475              | 20.45                   | 20.48                  |
| slow      | 0.625               | 0.625              | 20.81                   | 20.92                  |
| fast      | 0.375               | 0.375              | 20.27                   | 20.28                  |
| cold_slow | 0.725               | 0.725              | 22.14                   | 22.30                  |
| hot_fast  | 0.375               | 0.375              | 20.3                    | 20.34                  |
| ss_bcs    | 0.425 to 0.475      | 0.425 to 0.475     | 20.76                   | 20.84                  |
| ff_wcs    | 0.525               | 0.525              | 20.27                   | 20.29                  |

REF 10 % slow gave no false drop at any of these points. The cold_slow window is the miss already
listed as crossing-lockwin-window, and it does not move.

The model bench (`signoff sim signoff/pll.toml model --corner tt,slow,fast -j 2`, commit 8e9b2b9)
gives the figures in the following table, next to those of doc/model.rst (commit 5b4a2eb).

| Figure               | tt landed | tt fixed | slow landed | slow fixed | fast landed | fast fixed |
|----------------------|-----------|----------|-------------|------------|-------------|------------|
| window_lead_ns       | 0.481     | 0.481    | 0.631       | 0.631      | 0.369       | 0.369      |
| window_lag_ns        | 0.481     | 0.481    | 0.594       | 0.631      | 0.369       | 0.369      |
| refok_fall_ns        | 20.44     | 20.47    | 20.79       | 20.90      | 20.26       | 20.27      |

The model bench reports the middle of the 37.5 ps grid interval that holds the edge. The slow lag
edge of the landed cell lay in the interval below 0.6125 ns and that of the fixed cell lies in the
one above, so the edge itself may have moved far less than the 37 ps between the figures. Rows
lock_window_lead and lock_window_lag stay within 0.35 to 0.65 ns at all three corners. With REF
10 % slow the lowest REFOK reads 1.185, 1.127 and 1.244 V at tt, slow and fast.

## 4 Status

Closed. Rows refok_fb_lead and refok_fb_lead_hot are met at every point in the run above.

## 5 Attempts

The attempts are listed in the following table. Runs marked scratch were made on commit 782261f with
the attempt's cell in place of the landed one.

| No. | Change | Run | Outcome |
|---|---|---|---|
| 0 | landed cell, XMVN 2u/0.13u | `signoff sim signoff/pll.toml lockwin -j 1`, commit 782261f | REFOK -0.07 % at fast 1.14 V 125 C, 5.35 % at fast 1.26 V 125 C, 1.74 % at tt 1.14 V 125 C |
| 1 | XMVN 0.5u/0.13u | `signoff sim signoff/pll.toml lockwin -j 1` and `python3 benches/crossings.py --decks lockwin --jobs 1`, scratch | REFOK 99.00 to 99.24 % at all nine points, but the ss_bcs window lag edge moved from 0.425 to 0.475 ns with the lighter upb load, so not kept |
| 2 | XMVN 0.5u/0.52u | the same two commands, scratch, then the runs above on commit 8e9b2b9 | REFOK 99.01 to 99.30 % at all nine points, block deck windows and REFOK fall as landed at every corner and crossing, model bench slow lag 0.631 ns, kept |
