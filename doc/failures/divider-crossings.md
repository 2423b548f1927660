# Divider chain at the crossings

## 1 Design

Stage 1 (cml_div2, k=2) takes the tank through 9 by 9 um cap_cmim couplings, and its clock gates are biased
from a switch replica stacked on the tail's diode. Stages 2 and 3 (cml_div2_dc, k=1 and k=0.5) take their
clocks straight from the stage before. Every current of the divider deck (benches/blocks/divider.sp) and of
the divider bench (benches/divider.py) comes from an instance of the bias cell at the run's corner, which on
the landed beta multiplier gives 12.1 uA at cold_slow and 30.2 uA at hot_fast.

## 2 Failure

In the `make crossings` run on commit 738e2c4 the divider deck failed at three of the four crossings. Its
chain was fed by ideal 20 uA sinks, and stages 2 and 3 were AC coupled like stage 1.

| Crossing  | Result                                                                                   |
|-----------|------------------------------------------------------------------------------------------|
| cold_slow | Transient op failed, timestep too small                                                  |
| hot_fast  | No FB edge in any run. The tank swung 845 mV p-p at band 0, stage 1 moved 211 mV p-p a side |
| ss_bcs    | No FB edge in any run                                                                    |
| ff_wcs    | Ratio 32 at 4.307 and 4.906 GHz and at 5.3 GHz                                           |

A scratch run with the bias cell's 12.1 uA at cold_slow gave no FB either, with stage 1 following its input
at 50 mV p-p a side. The stand-in at 5.3 GHz and the tank's smallest swing failed at cold_slow and at slow.

## 3 Cause

The clock gates of every stage sat one reference Vgs plus I·R across XRSH above VSS, so the tail had 0.11 to
0.21 V across it at 20 uA and fell into triode as the current dropped. Stages 2 and 3 lost a third of their
clock swing in the AC coupling, and stage 3 had 180 mV on its clock gates at hot_fast. Stage 1 ran free at
1.5 to 1.6 GHz, too slow for 5.3 GHz at the tank's smallest swing. The operating-point failure at -40 C is
described in doc/failures/divider-operating-point.md.

## 4 Fix

The clock bias of stage 1 comes from a diode-connected switch replica on the tail's diode
(doc/failures/cml_div2-replica-headroom.md). Stages 2 and 3 are DC coupled in a cell of their own, stage 3 at
half the size of stage 2 for its 1.2 GHz input. Stage 1 runs at 1.75 times the reference current density
with narrower switches and larger couplings (doc/failures/cml_div2-stage1-speed.md). The decks take their
currents from the bias cell and set a 1 Tohm node shunt for the operating point.

## 5 Attempts

The attempts are listed in the following table, one line each.

| No. | Change                                                       | Result                                                      |
|-----|--------------------------------------------------------------|-------------------------------------------------------------|
| 1   | Matched switch replica (1.25 um) in place of XRSH            | CKB at 1.058 V at cold_slow, XMBM in triode, no FB at 12 uA |
| 2   | Replica of 5 um, a tenth of the switch density               | Divides at 4.3 GHz at 12 uA, stage 1 too slow at 5.3 GHz    |
| 3   | Tail at 1.5 times the density                                | 5.3 GHz at slow met, no FB at cold_slow and 12 uA           |
| 4   | Tail at 2 times the density                                  | cold_slow met, stage 1 free at 4.3 GHz with 27 and 30 uA    |
| 5   | Tail at 1.75 times, 3.5 um switches, 9 um couplings (landed) | Every crossing on the tank and at 5.3 GHz, see section 6    |
| 6   | Operating-point hints (.nodeset) for the TSPC and the tank   | Band 0 at cold_slow still failed                            |
| 7   | `.option rshunt=1e12` (landed)                               | Converges at every corner and crossing                      |

## 6 Results

The divider deck ran at the four crossings with
`python3 benches/crossings.py --dir build/crossings --decks divider --only cold_slow,hot_fast,ss_bcs,ff_wcs
--output build/crossings.rst --jobs 2` on commit b393e7c, and every figure met its budget. The figures are
listed in the following table.

| Crossing  | Tank ends (GHz) | Ratio at both ends and 5.3 GHz | Smallest tank swing (mV p-p) | Duty (%)     | Stage 1 (mA) | Chain (mW) | Stage 1 input (fF) |
|-----------|-----------------|--------------------------------|------------------------------|--------------|--------------|------------|--------------------|
| cold_slow | 4.352, 5.011    | 32, 32, 32                     | 623                          | 48.9 to 49.0 | 0.542        | 1.14       | 25.5               |
| hot_fast  | 4.619, 5.250    | 32, 32, 32                     | 1553                         | 49.3 to 49.4 | 1.476        | 2.96       | 24.7               |
| ss_bcs    | 4.683, 5.328    | 32, 32, 32                     | 1484                         | 50.4         | 1.203        | 2.45       | 24.0               |
| ff_wcs    | 4.296, 4.934    | 32, 32, 32                     | 1162                         | 47.2 to 47.7 | 0.972        | 2.20       | 26.6               |

The stand-in at 5.3 GHz runs at the smallest tank swing of its crossing. The chain power leaves out the bias
cell and follows its current, 12.1 uA at cold_slow and 30.2 uA at hot_fast.

The same deck ran at the corners with `python3 benches/blocks/run_all.py --corner CORNER --dir build/blocks
--decks divider --jobs 1` on commit c68ae8d. Its figures are listed in the following table.

| Corner | Tank ends (GHz) | Ratio at both ends and 5.3 GHz | Smallest tank swing (mV p-p) | Duty (%)     | Stage 1 (mA) | Chain (mW) | Stage 1 input (fF) |
|--------|-----------------|--------------------------------|------------------------------|--------------|--------------|------------|--------------------|
| tt     | 4.483, 5.136    | 32, 32, 32                     | 1188                         | 48.3 to 48.5 | 0.995        | 2.12       | 25.3               |
| slow   | 4.326, 4.979    | 32, 32, 32                     | 858                          | 49.7         | 0.989        | 2.00       | 24.9               |
| fast   | 4.635, 5.271    | 32, 32, 32                     | 1561                         | 47.8 to 48.1 | 1.163        | 2.60       | 25.6               |

The divider bench (`signoff sim signoff/pll.toml divider`) counted no error over six FB periods at band 7 and
0.85 V and at band 0 and 0.25 V, with a ratio of 32 at both points, at tt, slow and fast (`--corner
tt,slow,fast -j 1`, commit c68ae8d) and at slow with 1.14 V and -40 C (`--corner slow --at vdd=1.14 --at
temp=-40`, commit d516c9c). It took 399 to 433 s a corner on one thread.

