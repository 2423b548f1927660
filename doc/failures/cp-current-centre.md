# cp: Icp off centre and DN above UP

## 1 Failure

The pump bench (`signoff sim signoff/pll.toml pump --corner tt,slow,fast`) read the currents
below on the landed cells. Icp takes the bias cell's spread, so both rows missed at fast. The
mismatch row missed at tt on its mean of -2.85 % and a 3 sigma of 1.5 %.

| Corner | UP at code 8 (uA) | DN (uA) | UP against DN (%) |
|--------|-------------------|---------|-------------------|
| tt     | 149.3             | 153.3   | -2.64             |
| slow   | 158.6             | 159.9   | -0.83             |
| fast   | 167.9             | 175.0   | -4.13             |

## 2 Cause

The pump's bias diode had 16 units against 120 in the UP path at code 8, so Icp was 150 uA
only where the bias cell gives exactly 20 uA, which is the lowest of the three corners. The DN
sink is not cascoded, and at VCP 0.55 V it sits at a larger drain voltage than its 4 unit
reference, which lifts DN above UP by 2.6 % at tt.

## 3 Attempts

Attempt 1 is a real change to the cell and was run on the pump bench and on the trim bench
(`python3 benches/trim.py --corner C --dir build/c2/trim_C`, nominal devices). It was run
together with the wider DAC step of trim-dac-range.md, which leaves the current at code 8
unchanged.

| No. | Change                                             | UP tt/slow/fast (uA)  | DN tt/slow/fast (uA)  | Mismatch at tt, mean and 3 sigma (%) |
|-----|----------------------------------------------------|-----------------------|-----------------------|--------------------------------------|
| 0   | Landed cell                                        | 149.3 / 158.6 / 167.9 | 153.3 / 159.9 / 175.0 | -2.85, -4.33                         |
| 1   | Diode 17 units, DN reference 4.1 um wide           | 140.7 / 149.6 / 158.3 | 141.0 / 147.3 / 161.0 | -0.18, -1.64                         |

The trim bench gave the following error at code 8 (spe_fallback_ps) and the settled code.

| Corner | Landed cells (ps) | Attempt 1 (ps) | Settled code, spe_trim_ps | Wall time (s) |
|--------|-------------------|----------------|---------------------------|---------------|
| tt     | about -1          | -3.41          | 6, +1.85                  | 286           |
| slow   | -10.58            | -13.77         | 2, +2.83                  | 418           |
| fast   | about +2          | -0.52          | 7, +1.51                  | 351           |

The landed slow figure was run again on this machine and read -10.58 ps, with the trim
saturated. Matching DN to UP adds UP charge, so every corner moved by 2.4 to 3.2 ps toward
negative error, inside the 5 ps the loop allows.

## 4 Standing

Attempt 1 is the cell. UP and DN lie in 135 to 165 uA at every corner and the mismatch row is
met at tt. Over the 8 samples at tt, Icp spans 133.1 to 150.9 uA (UP), because the bias cell's
own mismatch moves both currents together.
