# sarb: decision followed the previous ARB value

## 1 Case

An early benches/blocks/sarb.sp at tt decided a skew of +1 ps as DN first and -1 ps as UP first.
Each run preset ARB to the opposite of the expected result, so the latch repeated its previous
state.

## 2 Cause

In each NAND of the set-reset latch the device driven by the StrongARM output (su or sd) sat at the
top of the NMOS stack. The node below it was grounded or floating with the value held in the latch,
so the gate capacitance on su and sd, and with it each side's regeneration speed, depended on the
previous decision.

## 3 Fix

The su and sd devices were moved to the bottom of the stacks, with their source always at VSS and
the node above them discharged whenever su or sd is high, so their load no longer depends on ARB.
The same run then decided +1 ps and -1 ps correctly against the opposite preset.
