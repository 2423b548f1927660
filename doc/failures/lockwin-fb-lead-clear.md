# lockwin: REFOK falls with FB leading at hot fast corners

## 1 Case

The lockwin bench (benches/lockwin.py, rows refok_fb_lead and refok_fb_lead_hot) drives the cell as
the chip does. REF comes from a 100 ps source through 50 ohm and the kit's sg13g2_buf_4 into refin,
and FB comes from tspc_div4 on cml2cmos and a 600 MHz CML clock. The bias cell, PFD, pump, DAC at
code 8, filter at 0.55 V, refdiv and arbiter are connected by the instance lines and wires of
analog/pll.spice. FB leads REF at the PFD pins by 150, 200, 250 and 300 ps for four cycles each.

With the landed cell (`signoff sim signoff/pll.toml lockwin -j 1`, commit b96435c with the bench,
18 minutes on one thread) REFOK fell at three of the nine points, although REF never stopped. The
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

## 3 Status

Open.
