# loop: revised pump, PFD and arbiter move the static phase error

## 1 Case

The pump (cascoded DN sink, folded dummy buffer), the PFD (reset delay from a starved sink on a
beta-multiplier reference) and the arbiter (input and regenerative pairs doubled) met their rows on
their own benches. Together in the loop they moved the static phase error far beyond the trim's
reach of about 12 ps (1.5 ps a code), and the trim walked to code 0 and saturated at every sample
at tt and slow in a sign-off run of commit b7ff787, stopped after the trim and osc benches.

## 2 Cause

The revised pump's charge at zero skew rises with VCP (cp-zero-skew-charge.md), and the revised
oscillator locks at slow near 0.77 V, where that charge is largest. The starved reset delay and the
wider arbiter pairs change the UP and DN edges and their loads unequally. Each revision was judged
against its own block budget, and none against the loop's static error.

## 3 Fix

The earlier pump, DAC, PFD and arbiter were kept, and their block rows stood unmet in
signoff/pending. A revision of any of these cells must be run on the trim bench at every corner
before it is taken. Of the later revisions, the centred Icp (cp-current-centre.md) and the six-unit
DAC step (trim-dac-range.md) were taken. The arbiter's 2.5 um pairs left one sample at slow
saturated at -23.3 ps (sarb-random-offset.md), and none of the PFD's thirteen attempts met row
reset_pulse without moving the loop's zero or the trim's step (pfd-reset-delay.md), so both keep
their earlier cells.

## 4 Attempts

The combinations are listed in the following table with the error at code 8 (`python3
benches/trim.py --corner slow`, nominal devices, commit b7ff787 with the cells listed taken from
the earlier versions).

| No. | Pump    | PFD     | Arbiter | Error at code 8 (ps) | Outcome |
|-----|---------|---------|---------|----------------------|---------|
| 1   | revised | revised | revised | -86.3                | beyond reach |
| 2   | earlier | revised | revised | -41.5                | beyond reach |
| 3   | revised | earlier | earlier | -47.8                | beyond reach |
| 4   | earlier | revised | earlier | -33.3                | beyond reach |
| 5   | earlier | earlier | revised | -18.4                | beyond reach |
| 6   | earlier | earlier | earlier | -10.6                | kept |
