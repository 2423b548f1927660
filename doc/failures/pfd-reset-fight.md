# pfd reset fought the master latch

## 1 Case

In the first transistor version benches/blocks/pfd.sp at tt gave a reset pulse (T_D) of 337 ps.

## 2 Cause

The reset PMOS pulled the slave node high while the master, still holding a zero, drove the same
node low through the open slave gate. The slave could only rise once the master had been reset, two
gate delays later.

## 3 Fix

The master inverter was replaced by a NAND on RSTB, so the master output rises together with the
slave reset, and the reset logic was merged into one AND-OR-invert gate. The reset path was then
widened and a poly resistor added in RSTB, which gives T_D of 155 ps at tt in the same bench.
