# settle: run over half its time budget

## 1 Failure

The settle bench ran 6 us and later 4 us of loop time at a 50 ps maximum step, and took 30 to
40 minutes at tt on one thread against its 40 minutes in signoff/pll.toml. The loop itself
locked in about 0.8 us from its 1 ns start, and most of the run waited for the trim, which
took 32 decisions a block, one decision every two REF cycles.

## 2 Fix

The start keeps REF 1 ns ahead of FB, outside the lock window, and now places VCP, VCTRL and
the zero node below the lock voltage by the offset at which the phase-domain model has no slow
mode. The trim takes blocks of 8 decisions, as in the lock bench, so one step costs 24 REF
cycles. The run is 1.8 us, which leaves room for about six trim steps and the 64 held cycles
after lock.

## 3 Result

The run at tt (`signoff sim signoff/pll.toml settle --corner tt`) took 432 s on one thread with
the other cores busy, against 2400 s. It locked in 0.347 us from a 1064 ps start, ended 1.66 ps
from zero with INWIN held over the last 64 cycles, and its trim stepped 8 7 8 7 and held code 7
unsaturated. The model, with 132.7 uA from plain drivers at the start's skews, stayed within
5.29 % of the start error. The slow and fast corners were not run in this change.

## 4 Side decks cut to what their figures read

In the CI run of commit fcd5cf5 the settle deck itself took 585 s of the bench's 1180 s at tt.
Its 1.8 us are set by the trim's walk and the 64 held cycles after it (last step at 1.19 us at
tt), and every row figure comes from it, so that deck is unchanged. The decks ahead of it now
stop once the samples their figures read are in:

- The first skew sweep stops after 52 of its 60 cycles. Its zero is fitted over 15 ps either
  side (offset.NEAR), and the cut leaves that window and the arbiter's change of decision inside
  the sweep.
- The second sweep stops once the first sweep's window has passed, moved by up to 20 ps where
  the second code lies below the first (the zero moved 13 ps over four codes at slow). That is
  46 cycles at tt, 36 at fast and the full 60 at slow.
- A shortened sweep whose window comes within 5 ps of its end is run again at full length.
- The pump gain deck stops 0.5 ns after the last of the six cycles it averages, 12 ns earlier.

A deck that only stops earlier keeps every time point before its end, so the zeros, the rest
estimate, the preset code and the pump gain come out exactly as before, and the settle deck is
the same text. A second sweep that also started 12 ps later was tried first (`signoff sim
signoff/pll.toml settle --corner tt --out build/s1tt` on commit 950c4bd with that change). Its zero
at code 12 moved from -6.69 to -7.34 ps, because VCP then differed, so both sweeps keep their
first skew. The sweeps now print the slope within 15 ps of the zero as gain_ua, and the
explained error uses that slope.

The runs of this change (`signoff sim signoff/pll.toml settle --corner CORNER --out
build/DIR`, one thread) are set against the CI run of commit fcd5cf5 in the following table.
They shared the machine with 3 to 12 other simulations, and the load changed during each run,
so the settle deck, the same in both, took from 31 % less (tt) to 42 % more (slow) time than in
the CI run.

| Corner | Run | Sweeps (s) | Gain deck (s) | Settle deck (s) | Wall (s) |
|--------|-----|------------|---------------|-----------------|----------|
| tt     | CI, fcd5cf5 | 119 + 116 | 125 | 585 | 1180 |
| tt     | build/s3tt  | 93 + 78 | 96 | 401 | 896 |
| slow   | CI, fcd5cf5 | 133 + 132 | 151 | 455 | 1141 |
| slow   | build/s2slow | 67 + 103 | 118 | 647 | 1259 |
| fast   | CI, fcd5cf5 | 138 + 166 | 126 | 505 | 1333 |
| fast   | build/s2fast | 103 + 73 | 110 | 544 | 1347 |

Every figure but wall_s and the sweeps' gain_ua and end came out as in the CI run at all three
corners: the zeros, the rest estimate, the preset code, the pump gain, the code sequence, the
final error, lock_us (0.333 us at tt, 0.547 us at slow) and model_error_pct (4.33, 9.42 and
38.32 %). Fast still fails with the trim stepping in the last 64 cycles
(settle-trim-stepping.md).

The sweeps now cover 740 ns of loop time at tt, 833 ns at slow and 673 ns at fast against
887 ns, and the gain deck 68 ns against 80 ns. At tt, where the run's tuning and zero-skew
decks took the same time as in the CI run, the sweeps and the gain deck took 93 s less. At the
CI run's speed of each deck the cut saves about 60 to 90 s at tt, 40 s at slow and 90 s at fast,
under a tenth of the bench. The settle deck and the tuning points keep the bench near 1100 s at
tt at the CI run's load, and a much shorter bench needs a shorter walk of the trim in the
settle deck.
