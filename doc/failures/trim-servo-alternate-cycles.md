# Trim bench servo rang at 75 MHz

## 1 Case

The first trim runs at tt (`python3 benches/trim.py --corner tt`) moved FB on every REF cycle by
0.8 of the skew that the cycle's net pump charge asked for. The FB edge alternated by about 1.5 ps
from one cycle to the next, and the last cycle of each code still moved by 1.3 to 1.5 ps against
the 0.1 ps that the bench allowed. The code 8 run read FB less REF of -9.4, -4.9, -7.2, -5.6, -6.9,
-5.4 and -6.9 ps.

## 2 Cause

The arbiter is armed on alternate REF cycles, so its load makes the net charge alternate by about
0.2 fC at a constant skew, and a servo that reacts within one cycle turns that 75 MHz pattern into
FB movement that the 2 MHz loop would never make. The net charge also rises by about 0.29 fC a
picosecond of skew at tt, nearly twice Icp, so a gain of 0.8 set from Icp acted as 1.5 and
overshot.

## 3 Fix

The servo updates once a pair of REF cycles from the pair's charge, with a gain from the charge
slope fitted over the pairs of the runs before (twice Icp for the first run). The static error is
the mean of the last pair and the residual its change from the pair before. The 150 MHz spur is the
fundamental averaged over the last pair, and the 75 MHz spur comes from the same two cycles.
