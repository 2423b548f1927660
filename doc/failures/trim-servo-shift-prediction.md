# Trim bench servo started codes from the wrong FB shift

## 1 Case

The first 8-seed run at tt (`signoff sim signoff/pll.toml trim --corner tt -j 1`) stopped in sample
2 with "the servo moved FB by 0.638 ps between its last two pairs, more than 0.25 ps". Sample 1 of
the same run had passed with a residual of 0.238 ps.

## 2 Cause

Each code after the first started from the static error of the codes before, extrapolated one code
further and written into the FB source as its offset. In sample 2 the REF and FB drivers differ by
their own mismatch, so FB at the pins sat 3.35 ps ahead of its source offset, every code started
3.35 ps from its zero, and two servo pairs left 0.5 to 0.6 ps to go. In the nominal runs the
drivers differ by 0.35 ps, which is why every later code ended with a residual near 0.22 ps there.
A rerun from the same error did the same.

## 3 Fix

The bench reads the servo's own FB offset at the end of each code and extrapolates from that, so
the difference between the drivers drops out. The run was started again from sample 1.
