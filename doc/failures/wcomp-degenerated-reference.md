# wcomp: rppd in the stacked reference

## 1 Failure

To cancel the temperature shift of the stacked thresholds, an rppd was placed in series with the diode
(the trip became two gate-source voltages plus the bias current times the rppd). DC sweeps held WHI
within 893 and 848 mV at the crossings, but benches/blocks/wcomp.sp printed kick_af = 1054 at tt and
1660 at fast, and wlo_rel_mv = 312 at fast with a low hysteresis of 59 mV.

## 2 Cause

The rppd degenerates both comparator devices, so their gain fell to a few tens and the output edges
lagged the ramp. The input NMOS had to be wide (8 um) to run near weak inversion, and its drain swings the
full output range, so its gate-drain charge reached VCTRL. The bias current also moves by about 10 %
from 1.14 to 1.26 V, which the rppd turned into a 47 mV shift of the WHI trip at tt.

## 3 Fix

The approach was dropped. The input pairs of the divider design keep the input device drains on quiet
nodes and stay at the baseline kick of about 100 aC.
