# Edge breakpoints ended before the reset pulse

## 1 Case

The first edge setting placed breakpoints from 60 ps before to 400 ps after each REF source edge,
so the end of the reset pulse was taken at the 20 ps coarse step.

## 2 Cause

In the trim bench at tt the REF pin follows its source by 72 ps (the driver's delay), and the pump
current of a locked cycle runs from 165 ps to 424 ps after the source edge.

## 3 Fix

The window runs from 0 to 600 ps after each source edge, with a breakpoint every 2 ps. The largest
step inside the window was 1.07 ps in the convergence runs, and 0.53 ps with a breakpoint every
1 ps. The zero-skew part of the convergence study (benches/convergence.py) has a row with a window
from -100 to 900 ps to show that a wider window moves nothing, but it has not been run yet.
