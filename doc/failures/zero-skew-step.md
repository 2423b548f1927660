# Zero-skew code lost at a 50 ps step

The zero-skew pump deck, which gives the loop benches their preset DAC code, was first run at
the settle deck's 50 ps maximum step. The settle runs at slow and fast then stopped before
their loop. At slow the net charge of code 0 read -5.13 fC and that of code 1 -6.09 fC, so the
charge did not rise with the code. At fast every code read a negative charge, from -5.85 to
-0.87 fC, so the zero lay above the DAC's range. At tt the zero moved from code 9 to code 12.

The pump's charge per cycle is a difference of two pulses of about 150 ps, and a 50 ps step
cannot place their edges. The zero-skew deck takes a 20 ps step again (CHARGE_STEP in
benches/solver.py), where it reads codes 9, 7 and 12 at tt, slow and fast. The convergence
study of the trim's zero against the step is still open in signoff/pending.

The zero-skew deck has since moved to the edge setting of benches/solver.py (breakpoints every
2 ps after each REF edge, 20 ps elsewhere), which the convergence study chose.
