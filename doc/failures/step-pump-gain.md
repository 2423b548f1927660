# step: model slower than the transistor loop

## 1 Failure

The first step run at tt (`signoff sim signoff/pll.toml step --corner tt`) put the whole
transistor loop at code 8 from its locked preset and stepped REF 100 ps ahead of FB. The loop
crossed its lock point after about 80 ns and settled with almost no undershoot, while the model
crossed it after about 100 ns and undershot by 24 ps. The largest difference was 24.4 % of the
step (limit 20 %), at 100 ns.

## 2 Cause

The model took Icp from a pump gain deck in which REF and FB each came from a plain bench
driver and UP and DN carried only their wire capacitance. That deck gave 168.7 uA. The loop's
VCO gain, measured from its own FB periods against VCTRL, was 258 MHz/V against the 260.6 MHz/V
that the model used, so the oscillator side agreed. VCTRL, however, rose to 36 mV above the
lock voltage where the model reached 25 mV, so the filter received more charge per picosecond
of skew than the gain deck predicted.

The offset bench (`benches/offset.py`) sweeps the skew at the pins by 1 ps a cycle with every
load the pump's inputs have in the loop: REF into the PFD, the reference divider and the lock
window detector, FB from the TSPC divider, and UP and DN into the arbiter and the lock window
detector. There the net charge rises linearly at 273 uA from -60 to +20 ps, 1.6 times the gain
deck's figure. Over the step's own span the charge is not linear: its slope is about 280 uA
within 20 ps of the pump's zero and falls to about 140 uA beyond +60 ps, for a line of 206 uA
from -40 to +100 ps.

## 3 Fix

The step bench now takes Icp from the same in-loop sweep over its own span (-60 to +100 ps at
3 ps a cycle) in place of the gain deck.

The settle bench was first given the same kind of sweep (its own fitted divider on FB, its own
50 ps step, -48 to +60 ps), which read 270.7 uA. Its run at tt starts 1064 ps out and spends
most of its error outside that span, and the model then differed from it by 43.1 % of the start
error. The same run against the model at 150 uA and 169 uA differs by 5.4 % and 12.9 %. The
settle bench therefore keeps a gain from plain drivers at -500, -250, +250 and +500 ps, the
span of its own start, and uses the in-loop sweep only for the pump's and the arbiter's zeros.

## 4 Results

The attempts are listed in the following table.

| Attempt | Icp source | Icp (uA) | step_error_pct | Wall time (s) |
|---------|------------|----------|----------------|---------------|
| 1 | gain deck, plain drivers | 168.7 | 24.4 | 1251 |
| 2 | in-loop sweep, -40 to +100 ps | 205.8 | 12.6 | 1763 |

Both runs share the same closed-loop run, so the figure moved only with Icp. With the in-loop
gain the model gives 2.48 MHz and 50.4 deg at tt, against 2.10 MHz and 53.2 deg with the gain
deck's figure. A model that takes Icp from a pump driven by plain drivers therefore reads the
loop's bandwidth about 15 % low and its phase margin about 3 deg high.
