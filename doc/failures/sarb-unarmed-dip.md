# sarb: outputs pulled down on unarmed edges

## 1 Case

Without the tail switch, UP and DN pull on the StrongARM outputs while CLK is low. With 0.5 um
precharge devices benches/blocks/sarb.sp at tt showed both outputs falling by 872 mV during the
unarmed pulse, to about 0.33 V, below the set-reset latch's threshold, so both NAND inputs were low
at once and the held ARB value was at risk.

## 2 Cause

With both outputs precharged high the regenerative NMOS devices are fully on, and the input pair
discharges the outputs through them against the precharge devices.

## 3 Fix

The precharge devices were widened to 2 um. The dip on unarmed edges is about 310 mV at tt, and the
held ARB value survives the unarmed cycle at every corner.
