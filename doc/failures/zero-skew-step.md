# Zero-skew code lost at a 50 ps step

## 1 Case

The zero-skew pump deck, which gives the loop benches their preset DAC code, was first run at the
settle deck's 50 ps maximum step, and the settle runs at slow and fast stopped before their loop.
At slow the net charge read -5.13 fC at code 0 and -6.09 fC at code 1, so it did not rise with the
code. At fast every code read a negative charge, from -5.85 to -0.87 fC, so the zero lay above the
DAC's range. At tt the zero moved from code 9 to code 12.

## 2 Cause

The pump's charge per cycle is a difference of two pulses of about 150 ps, and a 50 ps step cannot
place their edges.

## 3 Fix

The zero-skew deck took a 20 ps step again (CHARGE_STEP in benches/solver.py) and read codes 9, 7
and 12 at tt, slow and fast. It has since moved to the edge setting of benches/solver.py
(breakpoints every 2 ps after each REF edge, 20 ps elsewhere), which the convergence study chose.
