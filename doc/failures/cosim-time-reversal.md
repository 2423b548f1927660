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

With that limit the settle run at fast failed: five reversals of up to 1.97 ps, each about
10 ps after a CLK75 edge. The logic's inputs reached Icarus through the bridge 10 ps after their
analog edge, while the reference divider and the arbiter were still switching, and ngspice
rejected some of those busy time points after d_cosim had run. The bridge now passes the
logic's inputs 0.5 ns after their edge (BRIDGE_DELAY in benches/loop.py), when the circuit
around CLK75 is quiet. The same 1.6 us of the fast settle run then printed no reversal. ARB is
held by the arbiter's latch for about 3 ns after CLK75 rises, so the later sample reads the
same decision.
