# sarb: input load changed with the CLK phase

## 1 Case

The first arbiter had a 3 um NMOS tail switch on CLK under the input pair. An early
benches/blocks/sarb.sp at tt gave a charge into UP on its rising edge of 2.59 fC on the armed cycle
and 0.87 fC on the unarmed one, and DN behaved the same way. A load that changes on alternate
reference cycles puts a spur at 75 MHz on the loop.

## 2 Cause

With CLK low the tail was off, so the input pair's common source charged up to about one threshold
below VDD as soon as UP rose. The input device then never formed its full channel, and most of its
gate charge was missing on unarmed cycles.

## 3 Fix

The tail switch was removed and the input pair's sources tied to VSS. The latch is armed by
releasing the output precharge, so the input devices see the same source and gate voltages in both
CLK phases. The same run gave 2.59 fC armed and 2.70 fC unarmed. The rest of the difference comes
from the input device's drain voltage, which the precharge holds up on unarmed cycles.
