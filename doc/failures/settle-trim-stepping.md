# settle: trim still stepping in the last 64 cycles

## 1 Failure

The clean-clone sign-off runs of commits 084a329 and 006cc5f failed settle at tt and slow because
the trim was still stepping in the last 64 REF cycles of the 1.8 us run (final codes 12 and 3).
A run of settle at tt on 006cc5f (`signoff sim signoff/pll.toml settle --corner tt --out
build/pw`, 836 s on one thread) passed through the codes 8 7 8 9 10 11 12 13 12 and took its last
step at 1.43 us. INWIN held over the last 64 cycles and the final error was 1.69 ps.

## 2 Cause

The trim was preset two codes below the zero-skew code (code 7 at tt, 6 at fast). In the settle
deck it comes to rest where the pump's zero meets the arbiter's zero, which lay five codes above
the preset at tt and eight above it at fast. One code moves the static error in this deck by
0.7 ps at tt and 1.6 ps at fast on average, as the following table of the error after lock
(REF cycles from 400 ns on) shows.

| Code | Error at tt, every fourth cycle (ps) | Error at fast, mean (ps) | Error at fast, range (ps) |
|------|--------------------------------------|--------------------------|---------------------------|
| 9    | 1.3 to 6.2                           | 7.85                     | 6.20 to 10.46             |
| 10   | 2.0 to 2.7                           | 6.73                     | 4.49 to 10.00             |
| 11   | 0.2 to 3.4                           | 5.84                     | 4.44 to 7.65              |
| 12   | -0.1 to 2.2                          | 4.55                     | 2.86 to 6.11              |
| 13   | -0.5 to 1.4                          | 1.72                     | 0.53 to 3.13              |
| 14   |                                      | -0.32                    | -2.51 to 1.64             |
| 15   |                                      | -1.26                    | -2.38 to 0.82             |

Each step costs a block of 8 decisions and 4 skipped clocks, or 24 REF cycles (160 ns), so a walk
of six codes and the step back after the reversal used the whole run. The trim did not hunt
between two codes. Once it reversed it held its code to the end of the run (code 12 at tt from
1.43 us, code 14 at fast from 1.6 us).

The sweep at the preset code, which the bench already ran, shows the same distance. At tt its
pump zero lay 4.0 ps after the arbiter zero at code 7, and at fast 6.1 ps at code 6. The
zero-skew deck (0.42 fC a code) and the sweep's gain (235 uA) give about 1.8 ps a code at tt, over twice the
step seen in the loop at tt, so a preset from the zero-skew charge alone still falls short of the
rest.

## 3 Fix

The bench now sweeps the skew with its own parts and step at the zero-skew code and at four
codes toward the arbiter zero. It takes the code at which the gap between the pump zero and the
arbiter zero closes on the line through both sweeps, and presets the trim one code below it, or
one code above it where that leaves the DAC range. The estimate fell 1 code short of the code at
which the trim settled at tt and 2.4 codes short at fast, so the trim still starts two or more
codes from its rest. The explained error still uses a sweep at
the preset code itself. Each sweep stops once the fit window about its zero has passed
(settle-runtime.md).

REF starts 1 ns ahead of FB, so every decision taken during acquisition asks for more UP current.
With the trim released at the start, those decisions moved the code two or three codes up before
the loop had locked. At tt this carried the code toward its rest, but at slow, where the rest
lies at code 0 or 1 and the preset is therefore above it, it carried the code away, and the trim
reversed early at code 5 and needed four blocks asking away before it walked down again. The
trim's enable is now held low until 0.4 us after the first REF edge, by which time the error
had fallen below 20 ps in every run in the table below. The sequencer likewise enables the trim
only after lock. Until then the DAC holds the preset code.

## 4 Attempts

The following table lists each run of the settle bench made for this note
(`signoff sim signoff/pll.toml settle --corner CORNER`, one thread, other cores busy).

| No. | Change | Corner | Codes | Result | Wall (s) |
|-----|--------|--------|-------|--------|----------|
| 1 | none (commit 006cc5f) | tt | 8 7 8 9 10 11 12 13 12 | last step at 1.43 us, fails | 836 |
| 1 | none, settle deck of a fast run repeated with the d_cosim delay at 1 ns | fast | 8 6 7 8 9 10 11 12 13 14 15 14 | last step at 1.58 us, fails | deck only |
| 2 | preset from two sweeps (rest estimate 11.04, preset 9) | tt | 8 9 10 11 12 13 12 | last step at 1.21 us, passes | 957 |
| 2 | preset from two sweeps (rest estimate 0.09, preset 2) | slow | 8 2 3 4 5 4 3 2 1 0 | last step at 1.58 us, fails | 939 |
| 3 | trim enabled 0.4 us after the first REF edge | slow | 8 2 1 0 8 | SAT at 1.25 us, fails | 913 |
| 3 | trim enabled 0.4 us after the first REF edge (rest estimate 11.64, preset 10) | fast | 8 10 11 12 13 14 15 14 | last step at 1.41 us, fails | 1078 |
| 4 | preset one code below the estimate (rest estimate 11.64, preset 11) | fast | 8 11 12 13 14 15 14 | last step at 1.35 us, passes | 761 |
| 4 | preset one code below the estimate (rest estimate 11.04, preset 10) | tt | 8 10 11 12 13 12 | last step at 1.19 us, passes | 854 |

## 5 Status at slow

At slow the trim's rest lies at the lower end of the DAC. In attempt 3 the trim stepped from the
preset code 2 to code 0 by 0.77 us and held it. The static error there settled at 0.3 to 0.9 ps,
while at code 1 it had been -0.8 to -1.2 ps, yet the arbiter asked for less UP current in both
codes. After four such blocks at code 0 the trim set SAT and returned to code 8, where the run
ended 10.2 ps from zero, so settle fails at slow on the saturated trim. No preset or start can
move the rest, which is set by the pump's and the arbiter's zeros in the loop (see
trim-loop-code.md and the pending item trim-dac-range). The settle row at slow stays missed
until the DAC reaches lower or the two zeros move together.

## 6 Margin

The last 64 REF cycles of the 1.8 us run begin 1.37 us after the first REF edge. In attempt 4 the
last step came 0.18 us before that at tt and only 0.02 us (three REF cycles) before it at fast,
so the pass at fast is narrow. Slow was not run with the preset of attempt 4, which puts the
slow preset at code 1 instead of 2.

## 7 With the six-unit DAC

The pump with the centred Icp and a DAC step of six source units (trim-dac-range.md) and the
oscillator with the stiffer varactor bias divider were merged after these attempts. The settle
bench on those cells (`signoff sim signoff/pll.toml settle leak pump pfd sarb -j 3`, commit
e75f42a) gave the following.

| Corner | Result | Codes | lock_us | model_error_pct | Final error (ps) | Wall time (s) |
|--------|--------|-------|---------|-----------------|------------------|---------------|
| tt     | passes | 8 9 10 9 | 0.307 | 4.96 | 2.41 | 939 |
| slow   | passes | 8 3 4 3 | 0.480 | 11.80 | 2.67 | 989 |
| fast   | fails, still stepping | 8 9 10 11 12 11 10 11 | | 5.58 (not judged) | 0.03 | 1063 |

Slow no longer saturates, because one code now reaches twice as far. At fast the trim walked up
to code 12, turned back to code 10 and stepped to 11 inside the last 64 cycles, so the row misses
at fast. The fast run took 1063 s with eleven simulations sharing the eight cores, close to half
of the bench's 40 minutes.
