# loop: revised pump, PFD and arbiter move the static phase error

## 1 Failure

The pump (cascoded DN sink and folded dummy buffer), the PFD (reset delay from a starved sink
on a beta-multiplier reference) and the arbiter (input and regenerative pairs doubled) were
revised on their own benches, where they met the pump rows, row reset_pulse and row
arbiter_random_offset. Put together in the loop, they moved the static phase error far beyond
the trim's reach. The trim bench (`python3 benches/trim.py --corner slow`, nominal devices,
commit b7ff787 with the cells listed taken from the earlier versions) read the following error
at code 8.

| Pump    | PFD     | Arbiter | Error at code 8 (ps) |
|---------|---------|---------|----------------------|
| revised | revised | revised | -86.3                |
| earlier | revised | revised | -41.5                |
| revised | earlier | earlier | -47.8                |
| earlier | revised | earlier | -33.3                |
| earlier | earlier | revised | -18.4                |
| earlier | earlier | earlier | -10.6                |

One DAC code moves the error by about 1.5 ps, so the trim can remove about 12 ps. With every
revision in place the trim walked to code 0 and saturated at every sample at tt and slow in a
sign-off run of the same commit, which was stopped after the trim and osc benches.

## 2 Cause

The revised pump's charge at zero skew rises with VCP (cp-zero-skew-charge.md), and the
revised oscillator locks at slow near 0.77 V, where that charge is largest. The starved reset
delay and the wider arbiter pairs change the UP and DN edges and their loads unequally. Each
revision was judged against its own block budget, and none against the loop's static error.

## 3 Fix

The earlier pump, DAC, PFD and arbiter are kept in the loop, so their block rows (pump
flatness, Icp at fast, pump mismatch, buffer offset, reset_pulse at fast and
arbiter_random_offset) stand unmet in signoff/pending with their figures. A revision of any
of these cells must be run on the trim bench at every corner before it is taken.

## 4 Later revisions

Each later revision was run on the trim bench at every corner before it was taken. The pump's
Icp, centred on the bias spread (cp-current-centre.md), and a trim DAC of six source units a
LSB (trim-dac-range.md) meet the Icp and mismatch rows, and every mismatch sample at slow then
settles inside the DAC's range. The arbiter's input and regenerative pairs at 2.5 um met row
arbiter_random_offset, but together with the revised pump and oscillator they left one sample
at slow saturated at -23.3 ps, so the first cut of the arbiter stays (sarb-random-offset.md).
The PFD keeps its earlier cell, because none of its thirteen recorded reset-delay attempts met
row reset_pulse without moving the loop's zero or the trim's step (pfd-reset-delay.md).
