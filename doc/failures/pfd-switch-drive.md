# pfd: switch drive moves the trimmed error at slow

## 1 Case

The PFD now drives UP, UPB, DN and DNB from final inverters of their own, each loaded by its pump switch
and a 5 fF wire, and the arbiter and lock window take UPTAP and DNTAP from matched tap inverters. Both
complement pairs cross make-before-break at every corner. With this cell the trim bench
(`signoff sim signoff/pll.toml trim --corner tt,slow,fast --samples 8 -j 5`, run k6-trim2 on
attempt 2 over commit 44be1e2, not landed) reads spe_trim of -11.19 ps at slow sample 7, so row
spe_trim_stretch (within 10 ps) misses, while the landed cell reads +1.4 to +5.2 ps at slow. Trim sample 7
at tt stops with no operating point at code 9 (source stepping failed), so the trim rows are not measured
there. The lock window's block deck (benches/blocks/lockwin.sp at tt) now drops REFOK once with REF
10 % slow (refok_false_drops 1 against 0 for the landed cell), and the model bench refuses the same case,
so the lock window's input from the taps must be checked before the cell is taken.

The offset bench (`signoff sim signoff/pll.toml offset --corner tt,slow`) reads the following figures at
code 8 with the divider's FB.

| Figure                              | tt landed | tt new | slow landed | slow new |
|-------------------------------------|-----------|--------|-------------|----------|
| charge per unit skew near zero (uA) | 242.5     | 168.6  | 227.7       | 153.3    |
| pump's zero (ps)                    | -20.48    | -29.37 | -40.04      | -44.28   |
| arbiter's zero (ps)                 | -13.03    | -17.03 | -16.62      | -22.62   |
| charge at the arbiter's zero (fC)   | 1.81      | 2.08   | 5.33        | 3.32     |

The pfd bench figures of the two cells are listed in the following table (landed cell from the
clean-clone CI run of commit 44be1e2, new cell from run k6-pfd2). Overlaps are positive when the incoming
switch turns on before the outgoing one turns off, and the landed figures come from the same edges in
its own deck.

| Figure (ps)                  | tt landed | tt new | slow landed | slow new | fast landed | fast new |
|------------------------------|-----------|--------|-------------|----------|-------------|----------|
| reset_pulse                  | 145.0     | 144.7  | 193.6       | 195.0    | 107.7       | 105.6    |
| REF to UPB less FB to DN     | 8.7       | -5.7   | 13.1        | -6.7     | 4.9         | -6.0     |
| REF to UPTAP less FB to DNTAP | 3.6 (UP, DN) | -0.1 | 4.2 (UP, DN) | 0.1   | 3.0 (UP, DN) | -0.3    |
| UP pair overlap, set         | -5.1      | 16.1   | -9.0        | 19.8     | -1.9        | 14.5     |
| UP pair overlap, reset       | -12.1     | 2.9    | -15.4       | 5.2      | -7.9        | 4.2      |
| DN pair overlap, set         | 5.7       | 12.4   | 9.1         | 18.1     | 2.9         | 8.0      |
| DN pair overlap, reset       | 13.8      | 17.7   | 17.0        | 23.1     | 9.4         | 11.4     |

## 2 Cause

With the arbiter's and lock window's loads off the switch nets, the in-loop charge per unit skew falls
toward the DC current (168.6 uA at tt and 153.3 uA at slow in the table above, against 144 and 124 uA
of DC current), so one DAC code moves the static error by about 8 ps at slow instead of 4.3 ps. The
trim holds a code within one step of the arbiter's zero, which now lies between about -8 and +8 ps over
the samples at slow. At slow sample 7 the arbiter asks up at code 7 (-3.9 ps) and down at code 8
(-11.2 ps), and the rule holds code 8.

A tap taken on the slave node (attempt 1) gave a random sensing zero of several ps, because the slave
node falls through the set device and lingers near the tap's threshold. Three mismatch draws of the pfd
bench read -4.6, +8.0 and -4.1 ps from tap to tap there, and -0.9, -0.1 and -2.6 ps with the tap after
the pass gate.

## 3 Status

The landed cell is kept, and the switch drive stays open (review-switch-drive in signoff/pending).
The output stage of attempt 2 is listed in the following table. Every other device of the landed
cell is unchanged, and the NAND of the reset takes rup and fdn as before. The DAC step was sized on the inflated slope
of the landed cell, so the LSB and the DAC centre must be revisited with the new drive (review rows W2,
W3 and the pending DAC centre). The trim bench's missing operating point at a new code (no stored
nodeset for that code) is a bench weakness that the first attempt hit twice at tt.

| Device        | Net, gate       | Size (um)       | Purpose                                    |
|---------------|-----------------|-----------------|--------------------------------------------|
| XMRIP, XMRIN  | rup, rslv       | 5.8 / 3.0       | early rise and late fall for the UP pair   |
| XMRUP, XMRUN  | UP, rpass       | 2.9 / 2.6       | final driver of the dummy switch           |
| XMRBP, XMRBN  | UPB, rup        | 2.9 / 2.6       | final driver of the UP switch              |
| XMRTP, XMRTN  | UPTAP, rpass    | 3.0 / 2.0       | arbiter and lock window tap                |
| XMFIP, XMFIN  | fdn, fslv       | 4.6 / 4.2       | gate area of rup, so the slaves match      |
| XMFUP, XMFUN  | DN, fpass       | 3.3 / 2.2       | final driver of the DN switch              |
| XMFBP, XMFBN  | DNB, fdn        | 3.3 / 2.2       | final driver of the DN dummy switch        |
| XMFTP, XMFTN  | DNTAP, fpass    | 3.0 / 2.0       | equal to the UP tap                        |

Widths are PMOS / NMOS at 0.13 um length. The pfd subcircuit gains the ports UPTAP and DNTAP after
DNB, and analog/pll.spice feeds sarb and lockwin from them with 10 fF of wire each, and the four switch
nets with 5 fF.

## 4 Attempts

The attempts are listed in the following table.

| No. | Change | Run | Outcome |
|---|---|---|---|
| 1 | Taps, reset detectors and splitter on the slave node, drivers skewed per pair | k6-trim1, k6-offset1 | overlaps 2.6 to 8.6 ps, spe_trim -13.6 to +7.6 ps at tt and slow, two tt samples without an operating point |
| 2 | Taps after the pass gate, reset from rup and fdn, skewed rup and fdn | k6-trim2, k6-pfd2, k6-offset2 | overlaps 2.9 to 23.1 ps, spe_trim -11.19 ps at slow sample 7, one tt sample without an operating point, one false REFOK drop |
