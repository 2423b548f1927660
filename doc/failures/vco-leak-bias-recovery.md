# vco: bias recovery read as VCTRL leakage at fast

## 1 Failure

The leak bench read 116.9 nA into VCTRL at fast (ff, 1.26 V, -40 C) against the row's 100 nA, with 64.7 nA at
tt and 16.3 nA at slow (clean-clone CI run of commit 084a329). The figure grew toward cold, which junction
leakage would not do. In the leak bench runs the pump, the comparator and the filter gave under 0.1 nA at every
corner, so the whole figure came from the oscillator.

## 2 Cause

The leak deck was copied at fast (band 2, VCTRL held at 0.3803 V) without the pump, the comparator and the
filter, and a zero-volt source was placed in series with the source and drain, and with the bulk, of every
varactor group and band-switched unit, and with every gate bias resistor. This scratch deck is not part of the
project. It read 117.1 nA over the bench's own window (200 cycles from 16 ns), against 116.9 nA in the bench.

The mean current into VCTRL over successive 25-cycle windows of a 200 ns run is given in the following table.

| Window (ns) | Tank swing (V p-p) | vmid (V) | Into VCTRL (nA) |
|-------------|--------------------|----------|-----------------|
| 0.1 to 5.3  | 2.253              | 0.7482   | 7070            |
| 5.3 to 10.5 | 1.762              | 0.7772   | 2671            |
| 15.8 to 21.0| 1.663              | 0.7970   | 496             |
| 26.2 to 31.4| 1.639              | 0.8015   | 116             |
| 36.6 to 41.9| 1.634              | 0.8025   | 36              |
| 47.1 to 52.3| 1.632              | 0.8028   | 14              |
| 60 to 200   | 1.632              | 0.8029   | 8.7             |

The figure is not a leakage but the tail of a start-up transient. The swing overshoots to 2.25 V in the
first cycles and settles at 1.63 V. The varactors rectify the swing, so the mean voltage of the AC-coupled gate
nodes and of vmid falls by up to 55 mV. The nodes recover with a time constant near 7 ns, set by the 2.6 kohm
source resistance of vmid and the coupled gate networks that hang on it (the middle group and the unit
varactors of every clear bit). The recovery charge flows through the varactor channels into VCTRL.

Over the bench's window the middle group gave 68 nA, the middle units of bit 2 gave 28 nA, bit 0 gave 9 nA and
the high-biased devices 15 nA. Each middle gate bias resistor carried 144 nA into its gate while only 35 nA
left that group's source and drain, so the gate nodes were still charging. The swing is largest at fast
(coil Q 12 at -40 C, ff devices, 1.26 V), so the shift and its tail are largest there too.

After 60 ns the current is 8.7 nA. Of this, 7.4 nA comes from the high group and 1.8 nA from the high units of
bit 2, and each equals the current in that group's gate bias resistors. This is gate tunnelling from the gates
biased at VDD, and it is the real leakage of the oscillator at fast.

## 3 Attempts

Each attempt was run on the scratch deck at fast and read over the bench's window.

| No. | Change | Into VCTRL (nA) |
|-----|--------|-----------------|
| 0 | Divider at w = 2 um (2.6 kohm at vmid) | 117.1 |
| 1 | Ideal source on vmid, to test the cause | about 22 |
| 2 | 2 pF on vmid | 173 (21 to 42 ns, against 113 without) |
| 3 | 6 pF on vmid | 155 (21 to 42 ns) |
| 4 | Divider at w = 4 um, XMB w = 8 um (1.3 kohm) | 55.2 |
| 5 | Divider at w = 6 um, XMB w = 12 um (0.9 kohm) | 40.6 |

A capacitor on vmid makes the tail longer, because the divider must still supply the same charge. With vmid
held stiff, the rest of the tail comes from the 11 kohm units of bit 2, the high group and the low group, which
follow the settling swing.

## 4 Fix

The divider resistors XRB1 and XRB2 were made twice as wide (w = 4 um) and XMB w = 8 um. The source resistance
of vmid is now near 1.3 kohm and the divider draws about 210 uA instead of 110 uA. The wider divider of attempt
5 was not taken, because it would cost another 110 uA for 15 nA at fast.

## 5 Runs

The leak bench was run at each corner with `signoff sim signoff/pll.toml leak --corner CORNER --out build/pw`
after the fix. The results are given in the following table, with the CI figures before the fix.

| Corner | Band | Lock voltage (V) | Before (nA) | After (nA) | Wall time (s) |
|--------|------|------------------|-------------|------------|---------------|
| tt     | 4    | 0.3985           | 64.7        | 23.0       | 108           |
| slow   | 5    | 0.7609           | 16.3        | 4.0        | 106           |
| fast   | 2    | 0.3887           | 116.9       | 54.2       | 193           |

The lock voltage at fast was 0.3803 V before the fix, so it moved by 8.4 mV. The search reads its tuning points
from 8 ns runs, which fall within the same start-up, and this is the likely cause.

The osc bench was run at each corner with `signoff sim signoff/pll.toml osc --corner CORNER --out build/pw`
after the fix. Every osc row stays met, as the following table shows beside the CI figures before the fix.

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|--------|-----------|----------|-------------|------------|-------------|------------|
| f_low_ghz | 4.484 | 4.4827 | 4.326 | 4.3249 | 4.635 | 4.634 |
| f_high_ghz | 5.132 | 5.1321 | 4.974 | 4.9741 | 5.268 | 5.2682 |
| overlap_min_pct | 49.0 | 49.2 | 46.5 | 46.8 | 53.1 | 53.2 |
| out_swing_mvpp | 802 | 802 | 714 | 714.2 | 935 | 935.2 |
| start_swing_mvpp | 946 | 946 | 420 | 419.5 | 1200 | 1199.4 |
| kvco_min (MHz/V) | 238 | 238.9 | 201 | 200.4 | 238 | 244.2 |
| kvco_max (MHz/V) | 280 | 288.0 | 284 | 289.1 | 309 | 302.6 |
| vctrl_load_ff | 1280 | 1337.4 | 749 | 760.8 | 1428 | 1523.8 |

The search's lock points after the fix are band 4 at 0.4270 V (tt), band 5 at 0.7723 V (slow) and band 2 at
0.4119 V (fast). The gain of the 0.35 to 0.45 V segment rose at tt and slow, and the VCTRL load rose at every
corner. A likely cause is that the osc bench holds every point for 5 ns, so that its figures carry part of the
gate recovery after each VCTRL step, and this recovery is now faster. No static sweep was run to confirm it.
The osc runs took 471 s at tt, 439 s at slow and 581 s at fast on one thread.

The model bench was run at each corner with `signoff sim signoff/pll.toml model --corner CORNER --out build/pw`
after the fix, to check that the filter still holds its rows with the new gain and load. The results are given
in the following table beside the CI figures before the fix.

| Corner | Phase margin before (deg) | Phase margin after (deg) | Bandwidth before (MHz) | Bandwidth after (MHz) |
|--------|---------------------------|--------------------------|------------------------|-----------------------|
| tt     | 66.4                      | 66.37                    | 1.94                   | 1.951                 |
| slow   | 69.4                      | 69.36                    | 1.93                   | 1.927                 |
| fast   | 64.8                      | 64.70                    | 2.08                   | 2.097                 |

The low varactor group was then cut from m=4 to m=3 for the gain (vco-kvco.md, attempt 5). The leak bench
read 26.99 nA at tt, 4.28 nA at slow and 62.42 nA at fast after that change. The model bench then gave 66.32 deg
and 1.959 MHz at tt and 64.78 deg and 2.026 MHz at fast. It was not run again at slow.

Attempt 5 was later taken out again (vco-kvco.md), so the cell keeps the stiffer divider alone.
On it the leak bench read 23.05 nA at tt, 4.01 nA at slow and 54.08 nA at fast (`signoff sim
signoff/pll.toml settle leak pump pfd sarb -j 3`, commit e75f42a).

Note that the bench's figure still holds mostly the start-up tail, because its window begins 16 ns after the
oscillator starts from initial conditions. The settled leakage is near 9 nA at fast.
