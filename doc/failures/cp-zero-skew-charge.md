# cp: pump charge at zero skew moves with VCP

## 1 Case

The zero-skew deck of the lock bench (bias, PFD, pump, DAC and filter, REF and FB from one driver,
`make zero-skew`) gave the net charge per REF cycle at code 8 below, with the code nearest zero
charge in parentheses.

| Corner | 0.35 V (fC) | 0.48 V (fC)  | 0.75 V (fC)  |
|--------|-------------|--------------|--------------|
| tt     | -2.03 (13)  | +0.63 (7)    | +5.99 (none) |
| slow   | -0.64 (9)   | +2.97 (3)    | +8.57 (none) |
| fast   | -3.34 (none)| -1.04 (11)   | +5.07 (none) |

One code is worth 0.3 to 0.6 fC, so the charge moves by 13 to 19 codes across the window and leaves
the DAC's range at 0.75 V. The pump of the first loop read -0.34, +0.70 and -1.29 fC at 0.48 V in
the same deck.

## 2 Cause

The DN path sets the slope. The pump alone, driven with complementary 150 ps pulses through
two-inverter drivers (scratch deck beside benches/blocks/cp.sp, tt), gave an UP charge of 19.9,
20.2 and 21.9 fC and a DN charge of 23.3, 17.5 and 14.7 fC at VCP 0.35, 0.55 and 0.75 V. The DN
switch's source (node sink) sits about 0.2 V below VCP. At VCP 0.75 V the switch conducts only with
DN above about 1.05 V, and the dummy switch stops at a similar level of DNB, so for about 80 ps of
each edge pair neither conducts. The DN cascode (31 units of 16 um) puts about 0.45 pF on the sink
node, which drops by only 27 mV in that time, and the charge is drawn from the dummy branch after
the pulse instead of from VCP. At low VCP the switch turns on early and the error changes sign.

## 3 Status

No attempt was taken, and the zero-skew budget stays open. This revision of the pump is not in the
landed cell, because it moved the loop's static error beyond the trim's reach
(loop-static-error-block-revisions.md).

## 4 Attempts

The attempts are listed in the following table, run on the pump alone at tt in the scratch deck
(net charge of UP and DN) and on the pump bench for the DN flatness at slow (limit 3 %).

| No. | Change | 0.35 / 0.55 / 0.75 V (fC) | DN flatness, slow | Outcome |
|---|---|---|---|---|
| 0 | Pump as built | -2.47 / +2.86 / +6.58 | -2.07 % | reference |
| 1 | DN cascode cut to 8 units, reference cascode to 4 | -5.19 / -2.82 / +1.18 | -2.64 % | as 2 |
| 2 | Cascode 4 units, vcn diode 1.5/2 um, DN switches 12 um | -4.83 / -3.70 / +0.34 | -2.81 % | flatter (5.2 fC against 9.1 fC), but 4 to 6 fC more DN charge than the DAC can take back |
| 3 | Switches below separate cascodes (source switching) | -14.33 / -14.21 / -13.01 | -5.63 % | flat, but the floating cascode source charges from VCP each cycle |
| 4 | Switches of the first pump (UP 4.5 um, DN 3 um) | +0.67 / +2.87 / +3.67 | -3.92 % | slope halved, flatness missed at slow |
| 5 | Cascodes drawn as two fingers with a shared drain | -4.16 / +1.43 / +6.09 | -1.85 % | DN slope 8.2 fC against 8.6 fC |
