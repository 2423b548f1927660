# step: model slower than the transistor loop

## 1 Case

The first step run at tt (`signoff sim signoff/pll.toml step --corner tt`) stepped REF 100 ps ahead
of FB in the whole transistor loop, at code 8 from its locked preset. The loop crossed its lock
point after about 80 ns and settled with almost no undershoot, while the model crossed it after
about 100 ns and undershot by 24 ps. The largest difference was 24.4 % of the step (limit 20 %), at
100 ns.

## 2 Cause

The model took Icp (168.7 uA) from a pump gain deck with REF and FB from plain bench drivers and
only wire capacitance on UP and DN. The oscillator side agreed, with a VCO gain of 258 MHz/V from
the loop's own FB periods against the model's 260.6 MHz/V. VCTRL, however, rose to 36 mV above the
lock voltage where the model reached 25 mV, so the filter received more charge per picosecond of
skew than the gain deck predicted. The offset bench (`benches/offset.py`), which sweeps the skew at
the pins by 1 ps a cycle with the loop's loads on REF, FB, UP and DN, shows why. The net charge
rises linearly at 273 uA from -60 to +20 ps, 1.6 times the gain deck's figure. Its slope is about
280 uA within 20 ps of the pump's zero and about 140 uA beyond +60 ps, for a line of 206 uA from
-40 to +100 ps.

## 3 Fix

The step bench takes Icp from the in-loop sweep over its own span (-60 to +100 ps at 3 ps a cycle).
With the in-loop gain the model gives 2.48 MHz and 50.4 deg at tt, against 2.10 MHz and 53.2 deg
with the gain deck's figure, so a model fed by plain drivers reads the loop's bandwidth about 15 %
low and its phase margin about 3 deg high.

The settle bench keeps a gain from plain drivers at -500, -250, +250 and +500 ps, the span of its
own start, and uses the in-loop sweep only for the pump's and the arbiter's zeros. Its own sweep
(fitted divider on FB, 50 ps step, -48 to +60 ps) read 270.7 uA, but its run at tt starts 1064 ps
out and spends most of its error outside that span. The model then differed by 43.1 % of the start
error, against 5.4 % and 12.9 % with 150 uA and 169 uA.

## 4 Attempts

The attempts are listed in the following table. Both share the same closed-loop run, so the figure
moved only with Icp.

| No. | Icp source | Icp (uA) | step_error_pct | Wall time (s) |
|-----|------------|----------|----------------|---------------|
| 1 | gain deck, plain drivers | 168.7 | 24.4 | 1251 |
| 2 | in-loop sweep, -40 to +100 ps | 205.8 | 12.6 | 1763 |
