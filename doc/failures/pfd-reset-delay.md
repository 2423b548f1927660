# pfd: reset pulse outside 120 to 200 ps over the corners

## 1 Failure

With a poly resistor in series with the reset gate's output, benches/blocks/pfd.sp gave a reset
pulse (T_D) of 112.3 ps at fast and 200.8 ps at slow. The resistor set only 14 to 21 % of T_D,
and the gate delays of the reset loop alone spread by more than the 80 ps window. In the loop's
loads the landed cell reads 145.0 to 145.6 ps at tt, 193.6 to 194.3 ps at slow and 107.8 to
108.2 ps at fast (`signoff sim signoff/pll.toml pfd`, one corner a run, branch s3-pfd at 006cc5f).

## 2 Cause

T_D is the low time of the slave node. It runs from the slave falling, through the rup and fdn
inverters and the reset gate, to the reset PMOS pulling the slave high again. These gate delays
are about twice as long at slow (ss, 1.14 V, 125 C) as at fast (ff, 1.26 V, -40 C), so no delay
element that spreads the same way can bring both corners inside the window.

The edges of the landed cell were timed at their 50 % crossings in the pfd bench's deck, with
the scratch scripts kept outside the project. The steps of the reset loop are listed below.

| Step                                     | fast (ps) | slow (ps) |
|------------------------------------------|-----------|-----------|
| rslv falls to rup rises                  | 45.3      | 89.5      |
| rup to the reset gate's output           | 31.4      | 61.6      |
| poly resistor to RSTB                    | 16.3      | 17.7      |
| RSTB to rslv rising                      | 35.9      | 65.4      |
| UP's set path less its reset path        | -21.1     | -40.6     |
| T_D                                      | 107.8     | 193.6     |

Without the resistor the gate part is 92 ps at fast and 176 ps at slow. A delay added to it must
add at least 28 ps at fast and at most 24 ps at slow, so its own spread must stay under 0.86.
An RC of rppd and cap_cmim spreads by about 1.54 between these corners (234 against 286 ohm a
square, 2 % more at 125 C, and the capacitor 10 % low or high), so no value of R or C can do it,
and any stage added in series brings a gate delay of its own. A beta multiplier is little help
either. Its 4u/1u mirror unit gives 9.41, 10.68 and 9.81 uA at tt, slow and fast (operating
point, scratch deck), because the resistor's spread enters squared and cancels most of the fall
of mobility at 125 C. Variants with weak-inversion and short-channel devices read a slow to
fast ratio of 0.99 and 1.03. The gate part of the loop must therefore shrink as well, and every
device that shortens it (reset PMOS, rup and fdn pull-ups) also moves the UP, UPB, DN and DNB
edges that set the pump's charge at zero skew.

Note that the bench takes T_D from the later of the two rising edges. UP rises 4 ps after DN at
slow, so the pulse that DN alone gives is already near 200 ps there (pfd-path-match.md).

## 3 Attempts

Attempts 1 to 4 were run with the PFD bench deck (benches/pfd.py) in the loads of
analog/pll.spice. Attempts 5 to 13 were run with the same deck and the candidate cell in place
of analog/pfd.spice, either by `signoff sim signoff/pll.toml pfd` on a copy of the worktree or by
a scratch script that builds the deck with benches/pfd.py and times the 50 % crossings. The
figures below are T_D at tt, slow and fast over both measured cycles.

| No. | Change | tt (ps) | slow (ps) | fast (ps) |
|-----|--------|---------|-----------|-----------|
| 1 | Resistor replaced by a starved sink (8 units of 4u/2u) fed by a beta-multiplier reference | 208.9 | 255.5 | 168.8 |
| 2 | Same sink with more current (12 and 20 units) | 167.5, 144.6 | 223.0, 198.7 | 126.5, 102.7 |
| 3 | Starved node isolated from RSTB and buffered by two inverters, sink not starved | 221.3 | 308.5 | 156.8 |
| 4 | Slave reset PMOS 16u, rup and fdn pull-ups 10u, reset stack 12u, master reset inverter skewed high, 10 units | 168.6 to 179.6 | 178.3 to 187.3 | 144.0 to 145.1 |
| 5 | Landed flip-flops and outputs, the reset gate driving a PMOS-starved node (8 units of 4u/1u from the reference) and a new RSTB inverter | 206.1 to 206.7 | 280.0 to 280.6 | 152.7 to 153.2 |
| 6 | Reset gate moved to a NOR of rslv and fslv, NMOS-starved node, NOR driver taking EN, MOS capacitors keeping the old load on rup and fdn | not run | 601.8 to 602.0 | 478.8 to 478.9 |
| 7 | Skewed detector inverters on rslv and fslv, a light reset gate, a PMOS-starved node fed by a short-channel beta multiplier (38 to 41 uA), MIM bypass on VP | not run | about 655 | about 430 |
| 8 | Attempt 4 with the UPB and DNB inverters at 5u/0.8u | 171.2 to 182.1 | 182.0 to 190.8 | 146.0 to 147.0 |
| 9 | Attempt 4 with the UPB and DNB inverters at 5u/0.6u | not run | 180.6 to 189.5 | 145.4 to 146.5 |
| 10 | Attempt 9 with the UP output PMOS at 5u and 11 sink units | 159.9 to 169.9 | 176.6 to 184.6 | 135.0 to 135.9 |
| 11 | Attempt 10 with the landed rup and UPB inverters restored except UPB's pull-up (3.5u) and rup's pull-down (5u), a 10u/1u detector inverter on each slave node driving the reset stack, MOS capacitors keeping rup's old load, 10 sink units | not run | 142.5 to 153.3 | 129.4 to 130.9 |
| 12 | Attempt 11 with the landed rup, fdn, UPB and DNB inverters, 5u/0.5u detectors and 12 sink units | 158.8 to 168.1 | 185.1 to 193.4 | 130.1 to 131.1 |
| 13 | Attempt 12 with the UPB and DNB pull-downs at 1.0u | not run | 185.2 to 193.4 | 130.1 to 131.1 |

Attempt 1 ran the whole bench at 1 ps. Attempts 2 and 3 kept the bench's deck but measured one
cycle at a 2 ps step. Attempt 4 is the revision of loop-static-error-block-revisions.md, and its
figures are those of the pfd bench run by signoff sim (both measured cycles). Attempt 3 was read
with the reworked pump (9u and 8u switches) in place of the pump on this branch. With that pump,
attempt 4 read 164, 180 and 147 ps in the same short deck. After the arbiter's input pair was
widened (sarb-random-offset.md), the pfd bench read 164.1 to 176.4 ps at tt, 170.4 to 180.0 ps
at slow and 142.0 to 142.7 ps at fast.

Attempts 5, 10 and 12 were run by signoff sim on a copy. Attempts 6 to 9, 11 and 13 come from
the scratch script, and the figures of attempt 7 are UP's own pulse from the written waveform.

Attempts 5 to 7 kept every device of the flip-flops and outputs and put the delay in a stage
of its own. In attempt 5 the precharged drain of the current source shared its charge with the
starved node, which then switched at gate speed, and the new RSTB inverter added a gate delay.
In attempts 6 and 7 the starved node rose at about 2.5 V/ns whatever the width of the source,
because the source ran close to threshold and its gate (VP) was kicked up by the node's step.
The detectors on the slave nodes did not help either, because the slave falls slowly (88 ps
from 80 to 20 % at fast) and any gate on it trips late.

Attempts 8 to 10 start from attempt 4, whose loop shift was traced to UPB. Its wide rup
pull-up makes UPB fall 24 ps ahead of DN at slow, where the landed cell has it 14 ps after, so
the pump's UP switch opens well before the DN switch. A weaker UPB pull-down and a stronger UPB
pull-up restore the order. The edge offsets in the pfd bench at slow are listed below
(UPB falling less DN rising, UPB rising less DN falling, cycle 2).

| Cell     | At set (ps) | At reset (ps) |
|----------|-------------|---------------|
| landed   | 14.1        | -16.2         |
| 4        | -24.0       | -0.1          |
| 8        | 14.3        | -9.4          |
| 9        | 33.9        | -11.2         |
| 10       | 36.1        | -11.1         |
| 11       | 23.5        | -8.8          |
| 12       | 17.3        | -9.0          |
| 13       | 31.1        | -11.4         |

The trim bench (`python3 benches/trim.py --corner C --dir build/trim_C`, nominal devices) was
run on a copy of the worktree with each cell, and at slow on the worktree itself for the landed
cell. Runs marked stopped were ended after the code 8 point or the code after it, which gives
spe_fallback_ps and the step of one code only.

| No.    | tt code 8 (ps) | slow code 8 (ps) | fast code 8 (ps) | Trim |
|--------|----------------|------------------|------------------|------|
| landed | -1.95          | -10.58           | +0.66            | tt stopped after code 7 (-0.39 ps), slow walks 8 to 0 and falls back to code 8 (saturated), fast settles at code 7 (+1.84 ps); 493 s at slow, 268 s at fast |
| 8      | -5.34          | -19.46           | not run          | stopped |
| 9      | +2.09          | -8.67            | +5.14            | stopped. With the UPB pull-down at 0.85u, slow read -21.03 |
| 10     | +1.62          | -7.65            | +5.33            | tt settles at code 12 (-1.75 ps), slow walks 8 to 0 and falls back to code 8 (saturated), fast stops at code 15 (-1.82 ps); 364, 493 and 422 s |
| 11     | not run        | -25.04           | -6.98            | stopped after two codes. Slow had not settled (1.17 ps residual), fast moved 0.71 ps from code 8 to 7 |
| 12     | not run        | -22.75           | -4.93            | stopped after two codes, one code moved 1.35 ps at slow and 1.53 ps at fast |
| 13     | not run        | -15.56           | -0.76            | slow stopped after two codes (0.80 ps a code), fast settles at code 9 (-1.83 ps, 1.08 ps a code, 167 s) |

## 4 Fix

None is taken. Attempt 10 meets the row at every corner and brings REF to UP within 1 ps of FB
to DN. Its error at code 8 stays within 4.7 ps of the landed cell's, closer to zero at slow and
tt and further at fast. It fails the loop's other condition, because the trim saturates at slow
and needs the DAC's last code at fast. One DAC code moves the error by 0.46 to 0.54 ps at slow,
0.81 to 0.90 ps at tt and 0.96 to 1.10 ps at fast. With the landed cell it moves 1.43 to 1.65 ps
at slow, 1.56 ps at tt and 1.18 ps at fast. At slow the in-loop slope of charge against skew
rose from 286 to 428 uA, and each code adds about half the charge it did, so the DAC reaches
4 ps instead of 12 ps. With a third of the trim's range at slow, more of the mismatch samples
are likely to saturate. The samples were not run.

Attempt 11 keeps the landed rup and UPB stages and takes the reset from detectors of its own,
yet one code still moves the error by only 0.71 ps at fast, against 1.18 ps for the landed cell. The smaller step is therefore not
caused by the UPB sizes alone. Attempts 10 and 11 share the starved reset of attempt 4, and its
part in the step was not isolated. The detectors of attempt 11 shorten the gate part so much
that T_D spreads by only 1.1 to 1.2 between fast and slow, which leaves room for a reset delay
that keeps the trim step.

Single changes on the landed cell were then run on the trim bench at fast, two codes each, to
find what moves the error and the step. The results are listed below.

| Change on the landed cell                          | Code 8 (ps) | One code (ps) |
|----------------------------------------------------|-------------|---------------|
| none                                               | +0.66       | 1.18          |
| slave reset PMOS 16u                               | +0.55       | 1.36          |
| UP output PMOS 5u                                  | +1.75       | 1.37          |
| starved sink of attempt 4 in place of the resistor | +1.07       | 2.27          |
| rup and fdn pull-ups 10u                           | -16.15      | 0.66          |

The wide rup and fdn pull-ups alone move the error by -16.8 ps and cut the step to about half,
so they carry most of attempt 4's loop shift. Attempt 12 leaves them at 5u and keeps the step
(1.35 ps at slow), and it meets the row, but its error at code 8 still moves by -12.2 ps at
slow and -5.6 ps at fast. None of the single changes explains that, and the combination was not
taken apart. Attempt 13 brings the zero back to -15.56 ps at slow and -0.76 ps at fast with a
weaker UPB pull-down, but the step at slow falls to 0.80 ps, as it did in attempts 8 to 10.

The beta multiplier's current rises with temperature, while the slow corner is hot and the fast
corner cold. A T_D set by this current therefore shrinks at slow and grows at fast, which cancels
part of the gate-delay spread. This only works when the reset gate's falling edge reaches the
slave reset PMOS early, so that PMOS was made wide and the rup and fdn pull-ups were widened to
shorten the fixed part of the loop.

Two hazards were found on the way. With more starving the master reset lost a race against the
slave. RSTB fell only to about 0.4 V before the slave released it, the master node stayed at
0.9 V and UP rose again in the same cycle. The master reset inverter is now skewed to trip high
and the master pull-downs are 2u wide, so the master is cleared before RSTB returns. The
reference was also first switched off with EN low. After EN rose it did not start within the
15 ns bench, and the PFD never reset. The reference now runs whenever VDD is up.

In attempts 8 to 10 the node between the two reset stack devices floats after each reset. It
sits at 0 V before the first measured cycle and at -0.14 V before the second (attempt 8 at tt),
so the first cycle reads 8 to 10 ps longer at tt and slow than the second.

## 5 Open

The compensation pairs temperature against process and supply, so it fails at the crossings.
The pfd bench read 327 to 354 ps at ss, 1.14 V and -40 C and 94.6 to 95.6 ps at ff, 1.14 V and
125 C for attempt 4 (signoff sim with --at on the slow and fast corners, before the arbiter was
widened). The crossings were not run on attempts 5 to 13.

A PFD revision that meets the row must also keep the pump's charge per DAC code and the loop's
zero. Attempt 12 is the nearest. Its reset (slave detectors driving a starved gate) meets the row
with the landed output stages and keeps the step, and what is left is the -12.2 ps move of the
zero at slow. Weakening the UPB pull-down moves the zero back but costs the step at slow.

## Standing

The landed cell stays, and row reset_pulse stays missed at fast (107.8 ps). The fault
pfd_reset_delay cannot be judged while the row misses. Faulted, the landed cell reads 116.9 to
117.5 ps at tt, 164.3 to 165.2 ps at slow and 81.8 to 82.3 ps at fast (signoff sim on a patched
copy). For attempt 10 the fault must short the sink (smid to VSS) in place of the resistor, and
that copy read 57.2 to 60.5, 81.1 to 84.7 and 38.1 to 38.6 ps.
