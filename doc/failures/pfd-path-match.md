# pfd: REF to UP slower than FB to DN

## 1 Case

The pfd bench reads REF to UP 3.53 to 3.79 ps slower than FB to DN at tt, 4.18 to 4.61 ps at slow
and 2.97 to 3.08 ps at fast (`signoff sim signoff/pll.toml pfd`, landed cell), against the 2 ps of
the PFD's budget.

## 2 Cause

Most of the difference is in the output stage, as the 50 % crossings of the landed cell at tt in
the pfd bench's deck in the following table show.

| Stage                              | REF side (ps) | FB side (ps) |
|------------------------------------|---------------|--------------|
| pin to clock inverter              | 34.3          | 33.7         |
| clock inverter to slave            | 28.0          | 27.7         |
| slave to pass node                 | 37.0          | 37.0         |
| pass node to output                | 76.5          | 73.9         |

UP drives the pump's dummy switch, a 4.5u PMOS, where DN drives a 3u NMOS switch, and both also
load the arbiter and the lock window detector. The two flip-flops are equal, so nothing in the PFD
makes up for the heavier load on UP.

## 3 Status

The landed cell stays, and the budget is missed by 1.0 to 2.6 ps. The UP output PMOS at 5u is the
change to take with a reset delay that leaves room at slow, because the bench takes T_D from the
later rising edge and UP no longer rises last.

## 4 Attempts

The attempts are listed in the following table. Each changes the UP output inverter only, unless
stated. Attempts 1 to 3 were run with the pfd bench's deck and the candidate cell (scratch script),
attempt 4 by signoff sim on a copy of the worktree.

| No. | Change | Mismatch (ps) | T_D (ps) | Outcome |
|---|---|---|---|---|
| 1 | PMOS 4u to 4.5u | 1.70 to 1.96 at tt | 148.3 to 148.6 at tt | run at tt only |
| 2 | PMOS 4u to 5u | 0.73 to 0.85 at fast, -0.01 to 0.44 at slow | 111.5 to 111.9 at fast, 200.1 to 200.9 at slow | T_D over 200 ps at slow. Trim bench at fast (stopped after two codes) +1.75 ps at code 8 against +0.66 ps, 1.37 ps a code against 1.18 ps, and the arbiter asks up at code 8, so its zero follows the path match |
| 3 | PMOS 5u and NMOS 3u to 3.75u | 7.28 to 7.71 at slow | 194.0 to 194.7 at slow | the wider NMOS gate loads the pass node and makes UP later still |
| 4 | PMOS 5u on the starved-sink cell (pfd-reset-delay.md, attempt 10) | -0.01 to 0.17 at tt, -0.83 to -0.51 at slow, 0.23 to 0.31 at fast | 159.9 to 184.6 over the corners | meets the budget at every corner, cell not taken (pfd-reset-delay.md) |
