# cp: pump charge at zero skew moves with VCP

## 1 Failure

The zero-skew deck of the lock bench (bias, PFD, pump, DAC and filter, with REF and FB from
one driver) was run at three values of VCTRL by `make zero-skew`. The net charge per REF cycle
at code 8 and the code nearest zero charge are listed below.

| Corner | 0.35 V (fC) | 0.48 V (fC)  | 0.75 V (fC)  |
|--------|-------------|--------------|--------------|
| tt     | -2.03 (13)  | +0.63 (7)    | +5.99 (none) |
| slow   | -0.64 (9)   | +2.97 (3)    | +8.57 (none) |
| fast   | -3.34 (none)| -1.04 (11)   | +5.07 (none) |

One code is worth 0.3 to 0.6 fC, so the charge moves by 13 to 19 codes across the window and
leaves the DAC's range at 0.75 V. The pump of the first loop read -0.34, +0.70 and -1.29 fC at
0.48 V with the same deck.

## 2 Cause

The pump alone was driven with complementary 150 ps pulses through two-inverter drivers, UP
alone, DN alone and both, in a scratch deck beside benches/blocks/cp.sp (which keeps the
combined case at 0.55 V only). At tt the UP charge was 19.9, 20.2 and 21.9 fC at VCP 0.35,
0.55 and 0.75 V, and the DN charge 23.3, 17.5 and 14.7 fC. The DN path sets the slope.

The DN switch is an NMOS whose source (node sink) sits about 0.2 V below VCP. At VCP 0.75 V
it conducts only when DN is above about 1.05 V, and the dummy switch stops at a similar level
of DNB, so for about 80 ps of each edge pair neither switch conducts. The DN cascode (31 units
of 16 um) puts about 0.45 pF on the sink node, which drops by only 27 mV in that time. The
switch, barely on, cannot return that charge to the node during the pulse, so the charge is
drawn from the dummy branch after the pulse instead of from VCP. At low VCP the switch turns
on early and the error changes sign.

## 3 Attempts

Each attempt was run on the pump alone at tt with the scratch deck above, and with the pump
bench for the DN current flatness at slow (limit 3 %). The net charge is for both UP and DN.

| No. | Change                                                        | 0.35 V (fC) | 0.55 V (fC) | 0.75 V (fC) | DN flatness, slow |
|-----|---------------------------------------------------------------|-------------|-------------|-------------|-------------------|
| 0   | Pump as built                                                 | -2.47       | +2.86       | +6.58       | -2.07 %           |
| 1   | DN cascode cut to 8 units, reference cascode to 4             | -5.19       | -2.82       | +1.18       | -2.64 %           |
| 2   | Cascode 4 units, vcn diode 1.5/2 um, DN switches 12 um        | -4.83       | -3.70       | +0.34       | -2.81 %           |
| 3   | Switches below separate cascodes (source switching)           | -14.33      | -14.21      | -13.01      | -5.63 %           |
| 4   | Switches of the first pump (UP 4.5 um, DN 3 um)               | +0.67       | +2.87       | +3.67       | -3.92 %           |
| 5   | Cascodes drawn as two fingers with a shared drain             | -4.16       | +1.43       | +6.09       | -1.85 %           |

A smaller sink node flattens the DN charge (attempt 2 moves by 5.2 fC instead of 9.1 fC) but
adds 4 to 6 fC of DN charge, which the DAC cannot take back. Source switching makes the DN
charge flat with VCP but charges the floating cascode source from VCP each cycle, and costs
flatness. Narrow switches halve the slope and miss the flatness limit at slow. Shared drains leave
the DN slope nearly as it was (8.2 fC against 8.6 fC across the window). No attempt
was taken into the pump, and the zero-skew budget stays open.

## Standing

The revision described here is not in the landed cell. It moved the loop's static phase error
beyond the trim's reach, so the earlier cell is kept (loop-static-error-block-revisions.md).
