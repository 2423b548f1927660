# d_cosim time reversals failed the settle run at slow

The settle run at slow in the sign-off (bench settle) printed eight lines such as
"Error: time reversal (1.747064e-06->1.74705828e-06) in Icarus Shim VPI!" and the bench runner
failed the run on them. ngspice had rejected a time point after d_cosim had already advanced
Icarus to it, and the shim reports the step back and carries on. The step back in that line is
5.7 ps, not a few femtoseconds as first read.

The runner first let every such line pass, and that turned a failed settle run into a met row.
It now parses each reversal, prints the count and the largest (cosim_reversals,
cosim_reversal_max_ps) and fails the run when one exceeds 1 ps. tests/test_reversals.py holds
the parse and the limit.
