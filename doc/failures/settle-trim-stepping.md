# settle: trim still stepping in the last 64 cycles

## 1 Case

The clean-clone sign-off runs of commits 084a329 and 006cc5f failed settle at tt and slow, because
the trim still stepped in the last 64 REF cycles of the 1.8 us run (final codes 12 and 3). On
006cc5f the settle run at tt (`signoff sim signoff/pll.toml settle --corner tt --out build/pw`,
836 s on one thread) held INWIN over the last 64 cycles and ended 1.69 ps from zero, but took its
last step at 1.43 us.

## 2 Cause

The trim was preset two codes below the zero-skew code (code 7 at tt, 6 at fast), and it rests
where the pump's zero meets the arbiter's zero, five codes above the preset at tt and eight at
fast. A step costs a block of 8 decisions and 4 skipped clocks, or 24 REF cycles (160 ns), so a
walk of six codes and the step back used the whole run. The trim did not hunt, and held its code
after the reversal (code 12 at tt from 1.43 us, code 14 at fast from 1.6 us). One code moved the
error by 0.7 ps at tt and 1.6 ps at fast on average, as the error after lock (REF cycles from
400 ns on) in the following table shows.

| Code | Error at tt, every fourth cycle (ps) | Error at fast, mean (ps) | Error at fast, range (ps) |
|------|--------------------------------------|--------------------------|---------------------------|
| 9    | 1.3 to 6.2                           | 7.85                     | 6.20 to 10.46             |
| 10   | 2.0 to 2.7                           | 6.73                     | 4.49 to 10.00             |
| 11   | 0.2 to 3.4                           | 5.84                     | 4.44 to 7.65              |
| 12   | -0.1 to 2.2                          | 4.55                     | 2.86 to 6.11              |
| 13   | -0.5 to 1.4                          | 1.72                     | 0.53 to 3.13              |
| 14   |                                      | -0.32                    | -2.51 to 1.64             |
| 15   |                                      | -1.26                    | -2.38 to 0.82             |

The bench's sweep at the preset code put the pump zero 4.0 ps after the arbiter zero at code 7 at
tt and 6.1 ps at code 6 at fast. The zero-skew deck (0.42 fC a code) and the sweep's gain (235 uA)
give about 1.8 ps a code at tt, over twice the step in the loop, so a preset from the zero-skew
charge alone falls short of the rest.

REF starts 1 ns ahead of FB, so every decision during acquisition asks for more UP current. With
the trim released at the start, the code moved two or three codes up before lock. At slow, where
the rest lies at code 0 or 1 below the preset, the trim reversed early at code 5 and needed four
blocks asking away before it walked down again.

## 3 Fix

The bench sweeps the skew at the zero-skew code and at four codes toward the arbiter zero, takes
the code where the gap between the two zeros closes on the line through both sweeps, and presets
the trim one code below it (one above where that leaves the DAC range). The estimate fell 1 code
short of the rest at tt and 2.4 codes at fast. The explained error still uses a sweep at the preset
code, and each sweep stops once its fit window has passed (settle-runtime.md). The trim's enable is
held low until 0.4 us after the first REF edge, when the error was below 20 ps in every run below,
and the sequencer likewise enables the trim only after lock.

The last 64 cycles begin 1.37 us after the first REF edge. In attempt 4 the last step came 0.18 us
before them at tt but only 0.02 us (three REF cycles) at fast, so the pass at fast is narrow. Slow
was not run with the preset of attempt 4, which moves it from code 2 to code 1. In attempt 3 at
slow the trim reached code 0 by 0.77 us, where the error settled at 0.3 to 0.9 ps (-0.8 to -1.2 ps
at code 1), yet the arbiter asked down at both codes. SAT came after four blocks, and the run ended
at code 8, 10.2 ps from zero. No preset moves that rest, which the pump's and the arbiter's zeros
set (trim-loop-code.md, trim-dac-range.md).

## 4 Status

The pump with the centred Icp and the six-unit DAC step (trim-dac-range.md) and the oscillator with
the stiffer varactor bias divider were merged after the attempts. The settle bench on them
(`signoff sim signoff/pll.toml settle leak pump pfd sarb -j 3`, commit e75f42a) gave the following.

| Corner | Result | Codes | lock_us | model_error_pct | Final error (ps) | Wall time (s) |
|--------|--------|-------|---------|-----------------|------------------|---------------|
| tt     | passes | 8 9 10 9 | 0.307 | 4.96 | 2.41 | 939 |
| slow   | passes | 8 3 4 3 | 0.480 | 11.80 | 2.67 | 989 |
| fast   | fails, still stepping | 8 9 10 11 12 11 10 11 | | 5.58 (not judged) | 0.03 | 1063 |

Slow no longer saturates, because one code reaches twice as far. At fast the trim turned back at
code 12 and stepped to 11 inside the last 64 cycles, so the row misses at fast. That run took
1063 s with eleven simulations on eight cores, close to half of the bench's 40 minutes.

## 5 Attempts

The attempts are listed in the following table (`signoff sim signoff/pll.toml settle --corner
CORNER`, one thread, other cores busy), with the codes, the result and the wall time.

| No. | Change | tt | slow | fast |
|---|---|---|---|---|
| 1 | none (commit 006cc5f) | codes 8 7 8 9 10 11 12 13 12, last step at 1.43 us, fails, 836 s | | codes 8 6 7 8 9 10 11 12 13 14 15 14, last step at 1.58 us, fails (a fast run's settle deck repeated with the d_cosim delay at 1 ns, deck only) |
| 2 | preset from two sweeps | rest 11.04, preset 9, codes 8 9 10 11 12 13 12, last step at 1.21 us, passes, 957 s | rest 0.09, preset 2, codes 8 2 3 4 5 4 3 2 1 0, last step at 1.58 us, fails, 939 s | |
| 3 | trim enabled 0.4 us after the first REF edge | | codes 8 2 1 0 8, SAT at 1.25 us, fails, 913 s | rest 11.64, preset 10, codes 8 10 11 12 13 14 15 14, last step at 1.41 us, fails, 1078 s |
| 4 | preset one code below the estimate | rest 11.04, preset 10, codes 8 10 11 12 13 12, last step at 1.19 us, passes, 854 s | | rest 11.64, preset 11, codes 8 11 12 13 14 15 14, last step at 1.35 us, passes, 761 s |
