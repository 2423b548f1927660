# lockwin: leaner cells missed the window budget

## 1. Failure

A cell of 23 transistors sampled the ramp only while UP and DN were both high, through a NAND of UP
and DN and an inverter, and had no master and slave. In scratch runs with the stimulus of
benches/blocks/lockwin.sp, INWIN kept its start value at every skew from 0.3 to 0.7 ns at tt and at
fast. At slow, where the overlap is longest, the window edge fell between 0.4 and 0.5 ns.

A second cell of 34 transistors kept the master and slave and took the reset overlap from the same
NAND and inverter, which also drove the count clear. The UP and DN buffers, the clear inverter and
the crossed OR stacks were removed. The testbench then read 0.475 ns (tt), 0.625 and 0.675 ns (slow,
REF leading and FB leading) and 0.375 ns (fast), so the slow window with FB leading was over its
limit. An earlier run of the same cell with 0.5 um NOR pull-ups read 0.275 and 0.325 ns at fast.

## 2. Cause

At fast the overlap of UP and DN lasts about 110 ps at the PFD outputs, and after the NAND and the
inverter the sampling gate of the first cell was open for about 80 ps. With the ramp at 0.43 V at tt
(0.7 ns skew), the inverter on the ramp reached only 0.65 to 0.86 V in that time and the latch node
only 0.46 V, so the keeper held the old value. A pass gate or a clocked inverter from the ramp failed
in the same way. The decision therefore depended on T_D.

In the second cell a single series NOR pull-up raised pulb more slowly than the crossed pair, so the
ramp reset opened before the master closed and the window narrowed. Widening the pull-ups to 1 um
restored tt and fast. The 0.05 ns difference between the two sides at slow was not traced, but both
the NAND and the NOR have one series stack where the cell they replace had balanced paths.

## 3. Fix

The cell is left at its 40-transistor design, which meets the budget at every corner. A further
attempt with fewer instances must balance the stacks of the NAND and the NOR.
