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
