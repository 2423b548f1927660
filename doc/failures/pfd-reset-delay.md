# pfd: reset pulse outside 120 to 200 ps over the corners

## 1 Case

With a poly resistor after the reset gate, benches/blocks/pfd.sp gave a reset pulse (T_D) of
112.3 ps at fast and 200.8 ps at slow. In the loop's loads the landed cell reads 145.0 to 145.6 ps
at tt, 193.6 to 194.3 ps at slow and 107.8 to 108.2 ps at fast (`signoff sim signoff/pll.toml pfd`,
one corner a run, branch s3-pfd at 006cc5f), so row reset_pulse misses at fast.

## 2 Cause

T_D is the low time of the slave node, closed by the rup and fdn inverters, the reset gate and the
reset PMOS. The resistor sets only 14 to 21 % of it, and the gate delays double from fast (ff,
1.26 V, -40 C) to slow (ss, 1.14 V, 125 C). The 50 % crossings of the landed cell in the pfd
bench's deck (scratch scripts kept outside the project) are listed in the following table.

| Step                                     | fast (ps) | slow (ps) |
|------------------------------------------|-----------|-----------|
| rslv falls to rup rises                  | 45.3      | 89.5      |
| rup to the reset gate's output           | 31.4      | 61.6      |
| poly resistor to RSTB                    | 16.3      | 17.7      |
| RSTB to rslv rising                      | 35.9      | 65.4      |
| UP's set path less its reset path        | -21.1     | -40.6     |
| T_D                                      | 107.8     | 193.6     |

A delay added to the gate part (92 ps at fast, 176 ps at slow) must give at least 28 ps at fast and
at most 24 ps at slow, a spread under 0.86. An RC of rppd and cap_cmim spreads by about 1.54 (234
against 286 ohm a square, 2 % more at 125 C, the capacitor 10 % low or high). A beta multiplier's
4u/1u unit gives 9.41, 10.68 and 9.81 uA at tt, slow and fast (operating point, scratch deck), and
weak-inversion and short-channel variants read a slow to fast ratio of 0.99 and 1.03. The gate part
must shrink too, which moves the UP, UPB, DN and DNB edges that set the pump's charge at zero skew.
The bench takes T_D from the later rising edge, and UP rises 4 ps after DN at slow
(pfd-path-match.md).

Single changes on the landed cell, run on the trim bench at fast for two codes each, are listed in
the following table. The wide rup and fdn pull-ups alone move the error by -16.8 ps and halve the
step, so they carry most of attempt 4's loop shift.

| Change on the landed cell                          | Code 8 (ps) | One code (ps) |
|----------------------------------------------------|-------------|---------------|
| none                                               | +0.66       | 1.18          |
| slave reset PMOS 16u                               | +0.55       | 1.36          |
| UP output PMOS 5u                                  | +1.75       | 1.37          |
| starved sink of attempt 4 in place of the resistor | +1.07       | 2.27          |
| rup and fdn pull-ups 10u                           | -16.15      | 0.66          |

## 3 Status

No attempt is taken, and the landed cell stays. Attempt 10 meets the row at every corner, with REF
to UP within 1 ps of FB to DN and its error at code 8 within 4.7 ps of the landed cell's, but one
DAC code moves its error by 0.46 to 0.54 ps at slow, 0.81 to 0.90 ps at tt and 0.96 to 1.10 ps at
fast (landed 1.43 to 1.65, 1.56 and 1.18 ps). At slow the in-loop slope of charge against skew rose
from 286 to 428 uA, so the DAC reaches 4 ps instead of 12 ps. The samples were not run. Attempt 12,
the nearest, meets the row and keeps the step but moves the error at code 8 by -12.2 ps at slow and
-5.6 ps at fast. The detectors of attempt 11 cut the spread of T_D from fast to slow to 1.1 to 1.2,
which leaves room for a reset delay that keeps the step.

The beta multiplier's current rises with temperature, which offsets the gate delays only while the
slow corner is hot and the fast corner cold, so the compensation fails at the crossings. For
attempt 4 the pfd bench read 327 to 354 ps at ss, 1.14 V and -40 C and 94.6 to 95.6 ps at ff,
1.14 V and 125 C (signoff sim with --at, before the arbiter was widened). The crossings were not
run on attempts 5 to 13.

The fault pfd_reset_delay cannot be judged while the row misses. Faulted, the landed cell reads
116.9 to 117.5 ps at tt, 164.3 to 165.2 ps at slow and 81.8 to 82.3 ps at fast (signoff sim on a
patched copy). For attempt 10 the fault shorts the sink (smid to VSS), and that copy read 57.2 to
60.5, 81.1 to 84.7 and 38.1 to 38.6 ps.

A starved reset has three hazards:

- With more starving, RSTB fell only to about 0.4 V, the master node stayed at 0.9 V and UP rose
  again in the same cycle. The master reset inverter is skewed to trip high and the master
  pull-downs are 2u.
- A reference switched off with EN low did not start within the 15 ns bench, so it runs whenever
  VDD is up.
- In attempts 8 to 10 the node between the reset stack devices floats (0 V before the first cycle
  and -0.14 V before the second, attempt 8 at tt), so the first cycle reads 8 to 10 ps longer at tt
  and slow.

## 4 Attempts

The attempts are listed in the following table. T_D comes from the pfd bench's deck with the
candidate cell, over both cycles, as a short deck (D), by signoff sim (S, on a copy of the worktree
for attempts 5, 10 and 12) or by a scratch script (X). UPB is UPB falling less DN rising and UPB
rising less DN falling (cycle 2, slow). Code 8 is the trim bench's error (`python3 benches/trim.py
--corner C --dir build/trim_C`, nominal devices, on a copy). A stopped trim run ended after code 8
or one code more. Attempts 8 to 10 restore the landed order of UPB and DN, which attempt 4's wide
rup pull-up reversed.

| No. | Change | Run | T_D tt / slow / fast (ps) | UPB set / reset (ps) | Code 8 tt / slow / fast (ps) | Outcome |
|---|---|---|---|---|---|---|
| landed | poly resistor in RSTB | S, trim at slow on the worktree | section 1 | 14.1 / -16.2 | -1.95 / -10.58 / +0.66 | tt stopped after code 7 (-0.39 ps), slow walks 8 to 0 and falls back to code 8 (saturated), fast settles at code 7 (+1.84 ps). 493 s at slow, 268 s at fast |
| 1 | Starved sink (8 units of 4u/2u) on a beta-multiplier reference in place of the resistor | D, 1 ps step | 208.9 / 255.5 / 168.8 | | | misses |
| 2 | Same sink, 12 and 20 units | D, one cycle, 2 ps | 167.5, 144.6 / 223.0, 198.7 / 126.5, 102.7 | | | misses |
| 3 | Starved node kept off RSTB behind two inverters, sink not starved | D, one cycle, 2 ps, pump with 9u and 8u switches | 221.3 / 308.5 / 156.8 | | | misses |
| 4 | Slave reset PMOS 16u, rup and fdn pull-ups 10u, reset stack 12u, master reset inverter skewed high, 10 units | S | 168.6 to 179.6 / 178.3 to 187.3 / 144.0 to 145.1 | -24.0 / -0.1 | | moved the loop's error (loop-static-error-block-revisions.md). D with the 9u and 8u pump read 164, 180 and 147 ps, S with the wider arbiter (sarb-random-offset.md) 164.1 to 176.4, 170.4 to 180.0 and 142.0 to 142.7 ps |
| 5 | Landed flip-flops and outputs, reset gate into a PMOS-starved node (8 units of 4u/1u), new RSTB inverter | S | 206.1 to 206.7 / 280.0 to 280.6 / 152.7 to 153.2 | | | the source's precharged drain switched the node at gate speed, and the inverter added a gate delay |
| 6 | NOR reset gate on rslv and fslv, NMOS-starved node, NOR driver taking EN, MOS capacitors keeping rup and fdn's load | X | not run / 601.8 to 602.0 / 478.8 to 478.9 | | | the node rose at about 2.5 V/ns at any width, its source near threshold with VP kicked by the step |
| 7 | Skewed detectors on rslv and fslv, light reset gate, PMOS-starved node on a short-channel beta multiplier (38 to 41 uA), MIM bypass on VP | X, UP's own pulse | not run / about 655 / about 430 | | | as 6, and the detectors trip late on the slow slave fall (88 ps from 80 to 20 % at fast) |
| 8 | Attempt 4, UPB and DNB inverters 5u/0.8u | X | 171.2 to 182.1 / 182.0 to 190.8 / 146.0 to 147.0 | 14.3 / -9.4 | -5.34 / -19.46 / not run | stopped |
| 9 | Attempt 4, UPB and DNB inverters 5u/0.6u | X | not run / 180.6 to 189.5 / 145.4 to 146.5 | 33.9 / -11.2 | +2.09 / -8.67 / +5.14 | stopped. Slow -21.03 with the UPB pull-down at 0.85u |
| 10 | Attempt 9, UP output PMOS 5u, 11 sink units | S | 159.9 to 169.9 / 176.6 to 184.6 / 135.0 to 135.9 | 36.1 / -11.1 | +1.62 / -7.65 / +5.33 | tt settles at code 12 (-1.75 ps), slow walks 8 to 0 and falls back to code 8 (saturated), fast stops at code 15 (-1.82 ps). 364, 493 and 422 s |
| 11 | Attempt 10 with the landed rup and UPB inverters but UPB's pull-up (3.5u) and rup's pull-down (5u), a 10u/1u detector on each slave node into the reset stack, MOS capacitors keeping rup's load, 10 sink units | X | not run / 142.5 to 153.3 / 129.4 to 130.9 | 23.5 / -8.8 | not run / -25.04 / -6.98 | stopped after two codes. Slow unsettled (1.17 ps residual), fast moved 0.71 ps from code 8 to 7 |
| 12 | Attempt 11 with the landed rup, fdn, UPB and DNB inverters, 5u/0.5u detectors, 12 sink units | S | 158.8 to 168.1 / 185.1 to 193.4 / 130.1 to 131.1 | 17.3 / -9.0 | not run / -22.75 / -4.93 | stopped after two codes. One code moved 1.35 ps at slow, 1.53 ps at fast |
| 13 | Attempt 12, UPB and DNB pull-downs 1.0u | X | not run / 185.2 to 193.4 / 130.1 to 131.1 | 31.1 / -11.4 | not run / -15.56 / -0.76 | slow stopped after two codes (0.80 ps a code), fast settles at code 9 (-1.83 ps, 1.08 ps a code, 167 s) |
