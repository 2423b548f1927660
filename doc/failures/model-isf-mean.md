# model: mean of the kicked ISF not resolved

## 1 Failure

The tail's flicker noise reaches the phase through the mean of the ISF, and the first bench took that
mean from the 20 charge kicks. At tt in band 4 near 0.5 V the kicked ISF kept its shape and its rms
value within 4 % between runs, but its mean did not settle. Each attempt below compares the same
deck at 100 and 200 time steps an oscillator cycle.

| Attempt | Kicks | rms (rad/C) | mean (rad/C) | largest difference |
|---|---|---|---|---|
| 1 | 10 fC from 4 ns | 5.20e11 and 5.36e11 | 1.6e10 and 5.1e10 | 0.43 of rms |
| 2 | 50 fC from 4 ns | 5.18e11 and 5.37e11 | -1.2e10 and 2.5e10 | 0.45 of rms |
| 3 | 20 fC from 15 ns | 5.19e11 and 5.08e11 | -6.2e10 and -3.9e10 | 0.60 of rms |

## 2 Cause

A kick also moves the tank amplitude, and the AC-coupled varactor bias follows the amplitude with a
time constant near 4 ns, about 19 cycles. The frequency therefore keeps moving after the crossings
that the fit reads, and the next kick, 9 cycles later, starts from that drift. Kicks late in the run
read up to 3e11 rad/C away from early kicks at the same phase. The mean is a small difference of
values of both signs, so this error is larger than the mean itself.

## 3 Fix

The bench measures the DC path directly. Two copies at the lock voltage run with 40 uA drawn from and
fed into CT, and the difference of their frequencies after 30 ns gives the phase drift per unit of
steady tail current (4.7e10 rad/C, 7.44 MHz/mA at tt). That gain takes the place of the kicked ISF's
mean for the tail's noise near DC, while the ISF's swing about its mean still weights the part of the
noise that the cycle modulates. The kicked ISF also gives the white noise near the harmonics and the
pair's terms. Its mean is printed (isf_mean_rad_per_fc) but not used for the tail.
