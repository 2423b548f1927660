# wcomp: single-device low hysteresis

## 1 Failure

Two attempts replaced the switched sink XMHS and XMHL with one device. A long NMOS from XL to VSS with
its gate on WLO (w = 0.15 um, l = 40 um) gave a low hysteresis of 9 mV at tt, 4 mV at slow and 15 mV at
fast in a DC sweep. A long PMOS from the tail node SL into XL with its gate on WLO (w = 0.15 um,
l = 2 um) met the three corners in benches/blocks/wcomp.sp, but at ss, 1.14 V and -40 C it printed
wlo_set_mv = 218 and wlo_hyst_mv = 29, and kick_af rose to 205 at fast.

## 2 Cause

Both devices set their current by their own gate drive, VDD - Vth for the NMOS and SL - |Vth| for the
PMOS, so the hysteresis follows the threshold corner instead of the bias current. The PMOS also ties XL
to SL, so the output step at XL reaches VCTRL through XM1L.

## 3 Fix

XMHS and XMHL were kept. XMHL mirrors XMNR through VBN, so the hysteresis current follows the reference
and the same bench gives 14 to 18 mV at the three corners.
