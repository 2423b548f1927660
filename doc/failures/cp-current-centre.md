# cp: Icp off centre and DN above UP

## 1 Case

On the landed cells the pump bench (`signoff sim signoff/pll.toml pump --corner tt,slow,fast`)
missed both current rows at fast and the mismatch row at tt (attempt 0 below). UP against DN read
-2.64 % at tt, -0.83 % at slow and -4.13 % at fast.

## 2 Cause

The pump's bias diode had 16 units against 120 in the UP path at code 8, so Icp was 150 uA only
where the bias cell gives 20 uA, its lowest corner. The DN sink is not cascoded, and at VCP 0.55 V
it sits at a larger drain voltage than its 4-unit reference, which lifts DN 2.6 % above UP at tt.

## 3 Fix

Attempt 1 is in the cell. UP and DN lie within 135 to 165 uA at every corner and the mismatch row
is met at tt. Over the 8 samples at tt UP spans 133.0 to 150.7 uA and DN 134.0 to 150.5 uA, because
the bias cell's own mismatch moves both currents together. Matching DN to UP adds UP charge at
every corner, so the loop's error moved by 2.0 to 3.2 ps toward negative values, inside the 5 ps
the loop allows.

## 4 Attempts

The attempts are listed in the following table. Attempt 1 was run with the wider DAC step of
trim-dac-range.md, which keeps the current at code 8. The error at code 8 (spe_fallback_ps) comes
from the trim bench with nominal devices (`python3 benches/trim.py --corner C --dir DIR`), with the
DAC step of five units and then six.

| No. | Change | UP tt / slow / fast (uA) | DN tt / slow / fast (uA) | Mismatch at tt, mean and 3 sigma bound (%) | Code 8 tt / slow / fast (ps) |
|---|---|---|---|---|---|
| 0 | Landed cells | 149.3 / 158.6 / 167.9 | 153.3 / 159.9 / 175.0 | -2.85, -4.33 | about -1 / -10.58 (run again here) / about +2 |
| 1 | Bias diode 17 units, DN reference units 4.1 um wide in place of 4 um | 140.7 / 149.6 / 158.3 | 141.0 / 147.3 / 161.0 | -0.40, -1.85 | five units -3.41 / -13.77 / -0.52, six units -3.06 / -13.39 / -0.25 |
