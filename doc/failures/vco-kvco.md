# vco: Kvco not flat across the VCTRL window

## 1 Failure

The tt run of benches/blocks/vco.sp with half of the varactor biased from VDD gave a band span of only
55 MHz over 0.25 to 0.85 V, and Kvco fell from about 470 MHz/V at the bottom of the window to under
100 MHz/V at the top. With that half moved to an rppd tap at about 0.84 VDD, the slow and fast runs still
gave 97 to 335 MHz/V.

## 2 Cause

Each varactor group changes state over about 0.3 V of VCTRL, centred near its gate bias less one threshold.
Gates at VDD put the second transition near 0.8 V, outside most of the window. With two groups 0.4 V
apart, Kvco dips between the two transitions and falls at the top of the window.

## 3 Fix

The varactor is split into three equal groups: gates at the tank common mode, at about 0.71 VDD and at about
0.97 VDD, the last two AC coupled. A series NMOS on EN cuts the divider current while the oscillator is off.

## 4 Second failure

The first cut held Kvco at 191 to 318 MHz/V at tt, 173 to 356 at slow and 223 to 326 at fast over the bands in
use, against the 220 to 285 MHz/V that the loop budget takes (benches/blocks/tuning.py). The osc bench first
read its first point 14 ns after power-up, which left the first segment low by up to 9 % because the AC-coupled
gates had not recovered from start-up. The first point now comes at 20 ns.

## 5 Causes

Kvco grows with the cube of the frequency for a fixed varactor, so band 6 ran about 17 % above band 2 at the
same VCTRL. Within a band, each group's C-V step sits near its gate bias less one threshold. The gate biases
follow VDD (1.14 V at slow, 1.26 V at fast) and the threshold follows process and temperature. At slow the
steps sit lower in VCTRL and the top of the window loses gain. At fast they sit higher and the segment from
0.65 to 0.75 V gains.

## 6 Attempts

Every attempt kept the coverage, overlap and swing rows met. The figures are the least and greatest Kvco
between adjacent points of the bands that reach into 4.70 to 4.90 GHz, from the osc bench unless named.

| No. | Change | tt (MHz/V) | slow (MHz/V) | fast (MHz/V) |
|-----|--------|------------|--------------|--------------|
| 1 | First cut, three equal fixed groups (tuning.py) | 191 to 318 | 173 to 356 | 223 to 326 |
| 2 | Varactor units switched with the band bits, low group m=2, middle group at 0.67 VDD, high group at VDD | 205 to 300 (bands 0, 3, 4 and 7, design table with a 14 ns first point) | not run | not run |
| 3 | Low group m=3, high group at l=0.37 um, 20 ns first point, unit bias resistors scaled | 221 to 307 | 233 to 283 | 200 to 346 (band 1, design table) |
| 4 | Low group m=4, middle group m=10 at 0.63 VDD, high group m=9 | 236 to 279 | 199 to 283 | 237 to 309 |
| 5 | Low group m=3, on the stiffer bias divider | 239 to 278 | 200 to 277 | 230 to 305 |

## 7 Standing

Attempt 4 was kept until the bias divider changed, and attempt 5 is kept now (section 9). The band-switched units
hold the spread between bands to a few percent at every corner, so the spread left comes from the shift of
the C-V steps between corners at the ends of the window. A gate bias that tracks the threshold would cancel it, but at slow the
high group would need a bias above its 1.14 V supply, so the budget stays missed.

## 8 After the stiffer bias divider

The varactor bias divider was made twice as wide to cut the start-up recovery current into VCTRL
(vco-leak-bias-recovery.md). This is not an attempt at the gain, but it moved the figures. The osc bench then
read 239 to 288 MHz/V at tt, 200 to 289 at slow and 244 to 303 at fast over the bands the search can use. The
budget is still missed at every corner, now by 3 MHz/V at tt as well.

## 9 Fifth attempt

The 0.35 to 0.45 V segment set the greatest gain at tt and slow, where the low group's step lies. The low group
was cut from m=4 to m=3. The osc bench gave the figures in the following table (signoff sim at each corner).

| Figure | tt | slow | fast |
|--------|----|------|------|
| kvco_min (MHz/V) | 239.1 | 200.4 | 229.7 |
| kvco_max (MHz/V) | 277.9 | 276.7 | 304.8 |
| lock band and voltage (V) | 4, 0.3987 | 5, 0.7421 | 2, 0.3808 |
| vctrl_load_ff | 1365.2 | 761.5 | 1545.6 |
| f_low_ghz | 4.4915 | 4.3339 | 4.644 |
| f_high_ghz | 5.1403 | 4.9815 | 5.2773 |
| overlap_min_pct | 47.9 | 45.1 | 51.7 |
| out_swing_mvpp | 802.4 | 710.6 | 935.2 |
| start_swing_mvpp | 952.3 | 431.6 | 1207.1 |

Every osc row stays met, tt is back within the budget and the greatest gain at slow falls from 289 to
277 MHz/V. The budget is still missed at slow by the top segment (200 MHz/V) and at fast by
the 0.65 to 0.75 V segment (305 MHz/V), which the low group does not reach. The osc runs took 460 s at tt,
472 s at slow and 527 s at fast on one thread. The leak bench then read 26.99 nA at tt (band 4, 0.3676 V), 4.28
nA at slow (band 5, 0.7283 V) and 62.42 nA at fast (band 2, 0.3557 V), in 80, 89 and 117 s.

Attempt 5 was not kept. It moved the trim bench's lock voltage at slow from 0.774 to 0.741 V. With
the revised pump and its six-unit DAC the trim bench's mismatch sample 5 at slow then reached code 0
at +6.15 ps with the arbiter still asking down, so it fell back to code 8 at -21.74 ps, outside row
spe_trim's 20 ps (`signoff sim -j 8 signoff/pll.toml trim --corner slow`, with the arbiter's first
cut). With the oscillator as it was before the stiffer divider and attempt 5, the same sample
settled at code 1 (trim-dac-range.md). The low group stays at m=4.
