# Whole-loop run over its time budget

The first lock run at tt (python3 benches/lock.py --run-us 1.0) took over 50 minutes on one
thread for 1 us of loop time. The whole loop has about 300 PSP devices and costs about 9 ms a
time point, and the tank's own truncation error holds the step near 4 ps whatever the maximum
step is.

The bench drivers of static levels were replaced by 1 kohm source resistors, which removed 44
devices, and the closed run was cut to 0.9 us, the least that shows lock and 64 locked cycles
after it. Looser tolerances (trtol=20, reltol=2e-3 or 3e-3) nearly halved the time points but
made the tank's start stop on "timestep too small" in the tuning runs, so they were dropped.
The run still takes longer than 30 minutes. The remaining fix is fewer devices in the PFD, the
lock window detector and the CML dividers, which hold half of the loop's devices.

With xtrtol 7 and a step of a fiftieth of the oscillator cycle the time points are set by the
step, so the run's length and the device count set its cost, and a run slows by up to half again
when every core is busy. The start below the lock voltage by the model's slow-mode offset cut the closed run to
0.70 us, and the band search now measures only the bands it visits. A leaner lock window
detector was tried and missed its window budget at slow. The bench still takes over 30 minutes
and stayed in signoff/pending as lock-runtime.

The zero-skew deck now runs codes 7 to 9 only, and the closed run lasts 0.65 us, which holds
64 locked cycles after a lock as late as 0.22 us. The lock rule (20 ps of the final error for
64 cycles) sets a floor of about 0.60 us of closed run for the 0.173 us lock of the CI run of
commit fcd5cf5, so the bench cannot reach 50 minutes on a busy machine without fewer devices or
a cheaper time point. The deck times before and after are listed in doc/ci.rst.

Solver options were tried once more on 60 ns of the closed lock deck at tt, in scratch runs on
commit 2571054 whose figures were not kept: a larger maximum step, xtrtol 10 to 20, reltol 2e-3
and KLU. The maximum step left the time points unchanged, because the truncation error sets the
step. The others cut the time by a fifth at most, reltol without a check of its accuracy, and
the device load takes most of the time, so none of them was kept. In the
clean-clone CI run of commit 44be1e2, on a faster machine and with the deck unchanged, the bench
took 1330 s, within the 3000 s half of its minutes.
