# model: lock window budget stopped the whole bench

## 1 Failure

With the revised PFD, the model bench at fast stopped with "INWIN is low at +0.35 ns" and
printed none of its loop figures, so rows jitter, phase_margin, bandwidth and lock_time had no
value there.

## 2 Cause

The bench searched the window edge only inside the 0.35 to 0.65 ns budget and refused a window
outside it, so a block budget decided the fate of the loop rows.

## 3 Fix

The search spans 0.2 to 0.8 ns, and the window is judged by rows lock_window_lead and
lock_window_lag at every corner. A window outside the wider span still stops the bench.
