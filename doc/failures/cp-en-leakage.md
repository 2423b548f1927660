# cp: leakage into VCP with EN low

## 1 Case

With EN low, DN held high and the bias block still sinking 20 uA from I_CP, benches/blocks/cp.sp at
slow gave 360 nA into the pump from VCP.

## 2 Cause

The 2 um pull-up on VBP carried the bias current with a few tens of millivolts across it, which
left the UP source, the DN mirror and the DAC slightly on at 125 C. The larger part is the off
current of the 120 um DN sink at 125 C, which reaches VCP whenever the DN switch is closed.

## 3 Fix

The pull-up was widened to 8 um. The sink's off current cannot be removed without a series device,
so the pump relies on the PFD holding UP and DN low while the loop is disabled. With DN low the
bench reads 36 pA at slow, and with DN held high still 380 nA.
