# Logic bench: a settled trim does not follow a mismatch that grows toward c'

The first version of case saturated_then_reband raised the pump mismatch to UP 30 % weak after the trim
had settled, and SAT never came within 8000 cycles. The trim held code c with its bracket toward c' above
it, and every block then asked toward c', which the settled trim ignores until the next probe (every 2^14
blocks). This is the rule of review finding R1 working as meant, not a fault of the logic. The case now
starts with the mismatch beyond the DAC's range, so that SAT is set during the first trim, and case
r1_drifting_zero runs with a probe every 2^8 blocks (TRIM_CFG) to show that a drift toward c' is followed at
each probe.
