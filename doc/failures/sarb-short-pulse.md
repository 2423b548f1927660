# sarb: no clean decision within the PFD reset pulse at slow

## 1 Case

With precharged internal nodes (pu, pd), a 1.5 um input pair and equal-strength NANDs in the
set-reset latch, an early benches/blocks/sarb.sp at slow left both StrongARM outputs between 0.54
and 0.63 V about 180 ps after the edges at a skew of 1 ps, and ARB settled at 0.18 V, neither
level. The tt and fast corners decided correctly.

## 2 Cause

UP and DN stay high for only 120 ps, and most of it went on the common-mode descent of the
precharged nodes before the regenerative pair conducted. When UP and DN fall, the winning output's
pull-down path opens and the output floats where it has reached, near 0.45 V at slow, which the
NAND read as an intermediate level.

## 3 Fix

The precharge of pu and pd was removed, so these nodes rest one threshold below VDD and the pair
conducts as soon as an input rises. The input and regenerative NMOS devices were widened to 2 um,
and the NAND inputs were ratioed (1 um PMOS, 0.3 um NMOS) to put the latch threshold well above the
floating low level. The bench resolves a skew of 1 ps at every corner.
