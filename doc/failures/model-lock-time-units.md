# model: lock and trim times scaled twice

## 1 Failure

The model bench printed lock_us = 4480000 at tt and 6186667 at slow in the clean-clone CI run
of commit 084a329, so row lock_time read a lock of seconds.

## 2 Cause

model/time_domain.py lock_and_trim_times returns microseconds, and the bench still scaled its
result by 1e6 as for seconds.

## 3 Fix

The bench prints the model's times as they come, and tests/test_model_bench_units.py checks the
printed figures against a stand-in model.
