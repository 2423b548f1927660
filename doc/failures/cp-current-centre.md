# cp: Icp off centre and DN above UP

## 1 Failure

The pump bench (`signoff sim signoff/pll.toml pump --corner tt,slow,fast`) read the currents
below on the landed cells. Icp follows the bias cell's spread, so both current rows missed at
fast. The mismatch row missed at tt with a mean of -2.85 % and 3 sigma reaching -4.33 %.

| Corner | UP at code 8 (uA) | DN (uA) | UP against DN (%) |
|--------|-------------------|---------|-------------------|
| tt     | 149.3             | 153.3   | -2.64             |
| slow   | 158.6             | 159.9   | -0.83             |
| fast   | 167.9             | 175.0   | -4.13             |

## 2 Cause

The pump's bias diode had 16 units against 120 in the UP path at code 8, so Icp was 150 uA only
where the bias cell gives 20 uA, which is its lowest corner. The DN sink is not cascoded, and at
VCP 0.55 V it sits at a larger drain voltage than its 4-unit reference, which lifts DN 2.6 %
above UP at tt.

## 3 Attempts

Attempt 1 gives the bias diode 17 units and widens the DN reference units from 4 to 4.1 um. It
was run with the wider DAC step of trim-dac-range.md, which leaves the current at code 8 as it
was. The pump bench gave the following.

| No. | UP tt/slow/fast (uA)  | DN tt/slow/fast (uA)  | Mismatch at tt, mean and 3 sigma bound (%) |
|-----|-----------------------|-----------------------|--------------------------------------------|
| 0   | 149.3 / 158.6 / 167.9 | 153.3 / 159.9 / 175.0 | -2.85, -4.33                               |
| 1   | 140.7 / 149.6 / 158.3 | 141.0 / 147.3 / 161.0 | -0.40, -1.85                               |

The trim bench with nominal devices (`python3 benches/trim.py --corner C --dir DIR`) gave the
error at code 8 (spe_fallback_ps) in the table below, with the DAC step of five units and of six
units. The landed slow figure was run again here and read -10.58 ps.

| Corner | Landed cells (ps) | Five units (ps) | Six units (ps) |
|--------|-------------------|-----------------|----------------|
| tt     | about -1          | -3.41           | -3.06          |
| slow   | -10.58            | -13.77          | -13.39         |
| fast   | about +2          | -0.52           | -0.25          |

Matching DN to UP adds UP charge at every corner, so the error moved by 2.0 to 3.2 ps toward
negative values, inside the 5 ps the loop allows.

## 4 Standing

Attempt 1 is in the cell. UP and DN lie within 135 to 165 uA at every corner and the mismatch
row is met at tt. Over the 8 samples at tt, UP spans 133.0 to 150.7 uA and DN 134.0 to 150.5 uA,
because the bias cell's own mismatch moves both currents together.
