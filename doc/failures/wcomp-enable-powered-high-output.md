# wcomp: WHI level with EN low

## 1 Failure

Both inverters of the high output were supplied from EN, which removed the enable gating of XB. The
trips held at every corner, but with EN low benches/blocks/wcomp.sp printed whi_off_mv = 92 at tt, 149 at
slow and 63 at fast.

## 2 Cause

With EN low the first inverter holds XB at 0, so XMON is off and nothing drives WHI. XH floats to a
leakage-defined level (1.13 V at slow), and XMHH, whose source is WHI, leaks from XH into WHI.

## 3 Fix

The first stage is again a NAND with EN (XMAE, XMAS), so XB is pulled to VDD and XMON holds WHI at 0.
Only the WLO inverter takes its supply from EN, because WLO is held by XMQP to EN whatever the level of XL.
