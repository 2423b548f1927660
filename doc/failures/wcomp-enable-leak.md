# wcomp: supply current with EN low

## 1 Failure

The first run of benches/blocks/wcomp.sp at tt printed idd_off_na = 25612, so the disabled
comparator drew 25.6 uA instead of leakage.

## 2 Cause

The pull-up XMLE holds XL high while EN is low, so that WLO reads 0. With the low reference at
0 V the pair device XM2L was fully on, and XM1L, whose drain sat on VSS, passed the current from
XL through the tail node to ground.

## 3 Fix

The drain of XM1L now returns to VSS through XMDL, an NMOS switch on EN. The same bench then
printed 2.3 nA at tt, 24 nA at slow and 1.4 nA at fast.

XMDL and XMLE were removed later, when the WLO inverter's pull-up was put on EN (see
wcomp-enable-powered-high-output.md for the attempt that failed on the WHI side). With EN low
the inverter has no supply, so WLO sits at 0 and XL needs no pull-up, and XM1L drains straight
to VSS. The same bench printed 1.3 nA at tt, 19 nA at slow and 0.3 nA at fast.
