# wcomp: WHI trip spread beyond its window at the crossings

## 1 Failure

benches/blocks/wcomp.sp was run at the three corners (`python3 benches/ngspice.py benches/blocks/wcomp.sp
--corner CORNER --cells bias,wcomp`) and at the four crossings (`python3 benches/crossings.py --decks wcomp`). The WHI rising trip must lie within 825 to 875 mV. The trips are listed in the
following table.

| Run | Transistors | Supply (V) | Temperature (C) | Passives | WHI rise (mV) | WLO set (mV) |
|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | typical | 858.9 | 237.3 |
| slow | ss | 1.14 | 125 | wcs | 851.7 | 238.4 |
| fast | ff | 1.26 | -40 | bcs | 843.2 | 238.1 |
| cold_slow | ss | 1.14 | -40 | wcs | 876.3 | 227.3 |
| hot_fast | ff | 1.14 | 125 | bcs | 797.1 | 241.7 |
| ss_bcs | ss | 1.14 | 125 | bcs | 857.1 | 229.2 |
| ff_wcs | ff | 1.26 | -40 | wcs | 823.8 | 236.7 |

WHI misses at cold_slow, hot_fast and ff_wcs. WLO and both hysteresis figures hold everywhere.

## 2 Cause

VTOP is the gate voltage of XMNR scaled up by the rppd divider, so the WHI trip follows a threshold
voltage. At the corners the process and temperature shifts of that threshold oppose each other (slow is hot,
fast is cold) and the trips stay within 843 to 859 mV. At the crossings they add, and the spread is 79 mV
against a window of 50 mV, so no trim of the divider or of the comparator ratio can hold every crossing. The
passives also move the trip (ff at -40 C reads 843 mV with bcs and 824 mV with wcs), because the divider
current changes the current left in XMNR.

## 3 Status

Not mended. The high reference needs a source whose process and temperature terms cancel at every
combination (for example a threshold term balanced by a PTAT term), not only at the three corners. The case
is listed as open, and the crossing run in doc/crossings.rst carries the figures.

An I·R reference on rppd, taken from I_CMP, was considered and not built. With the beta-multiplier bias in
the tree I_CMP is 11.8 µA at cold_slow and 30.0 µA at hot_fast (benches/blocks/wcomp.sp in the crossing run),
so I·R would follow a current that spans 2.5 to 1. With the planned V/R bias the trip becomes the bias reference
times a ratio of rppd, so it follows that reference alone. The bias budget allows the reference ±5 %, which is
±42 mV at 850 mV against the ±25 mV window, so the I·R reference holds only if the bias reference stays within
about ±2.5 % less the comparator's own spread. It can be judged once the V/R bias has landed.
