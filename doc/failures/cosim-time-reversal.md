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

## Reversal at fast after the bridge delay

The sign-off run of commit 006cc5f still failed settle at fast on one reversal of 10.5 ps. A rerun
of settle at fast on the same commit (`signoff sim signoff/pll.toml settle --corner fast`) printed
exactly one line, "time reversal (1.47399e-07->1.473885182e-07)". The logic had taken its first
step there (code 6 to 7): 147.399 ns is the CLK75 edge after the input bridge's 0.5 ns, and D0
began to rise 10.8 ps later. REF and FB had both switched over 250 ps before, so the circuit
around the logic was quiet.

In ngspice's d_cosim code model, the co-simulator runs up to the end of each accepted analog step.
When Icarus changes an output more than the model's delay (10 ps) before the end of that step,
d_cosim asks for a breakpoint just after the output, which is in the past, and ngspice redoes the
step. Here it redid the step from 147.3885 ns, 10.5 ps before the time Icarus had already reached.
The steps of the settle deck are up to 50 ps long, so any clock edge of the logic that falls more
than 10 ps before the end of a step can cut it.

The settle bench now gives d_cosim a delay of 1 ns (COSIM_DELAY in benches/settle.py), longer than
any step of its deck, so d_cosim never asks for a breakpoint in the past. The code bits then move
1.5 ns after CLK75 rises, well before the next REF edge. The settle deck of the same fast run,
repeated with only that delay changed, printed no reversal over its 1.8 us. The lock bench, the
other user of these logic lines, keeps the 10 ps delay (benches/loop.py), so the same cut can
still reach it.
