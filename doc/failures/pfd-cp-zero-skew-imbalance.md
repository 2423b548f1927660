# pfd and cp: net UP charge at zero skew

## 1 Case

With REF and FB from one source, the zero-skew test of benches/lock.py (function zero_code, with
PFD, pump, DAC and filter at VCTRL 0.48 V) gave +3.9 fC per REF cycle at code 8 and still -0.5 fC
at code 0 at tt. At slow the charge did not change sign inside the DAC range, so the trim could not
null the loop's static phase error.

## 2 Cause

The pump's UP switch (PMOS) is driven by UPB and its DN switch (NMOS) by DN. UP and DN come from
the matched transmission-gate path, but UPB and DNB come from an inverter whose input node (rup,
fdn) also drives the reset gate and was pulled down by a 2 um NMOS at reset. UPB and DNB therefore
rose 15 ps (tt) to 22 ps (slow) after UP and DN fell, and the pairs crossed near 0.4 V, holding
both DN-side switches off while the UP-side switches overlapped. The DN sink drained its own node
and took the charge back through the dummy switch, while UP kept flowing into VCP. The switch
currents gave 169 ps of effective UP conduction against 137 ps of DN at tt, and 222 ps against
172 ps at slow. With complementary test pulses in place of the PFD the same setup gives -1.7 fC at
tt, so the skew accounted for about 6 fC.

## 3 Fix

Attempt 1 is in the cell. The complement now rises 10 to 20 ps ahead of the true output at reset,
so the UP switch opens first, and the pump and DAC are unchanged. The limit of 0.6 fC is met at tt
only. The rest of the spread over corners and VCTRL belongs to the pump. With ideal complementary
pulses benches/blocks/cp.sp gives -1.35, +2.02 and -2.12 fC at tt, slow and fast, and its static
UP/DN mismatch at code 8 runs from +0.8 % to -6.7 % between VCP 0.40 V and 0.70 V over the corners.
The fast reading of the older netlist at code 8 was lifted by the DAC settling after the code 7 to
8 step, and at fast and VCTRL 0.35 V the charge still falls from code 2 to code 3 for the same
reason.

## 4 Attempts

The attempt is listed in the following table. The charge at code 8 (code nearest zero in
parentheses) comes from benches/lock.py (zero_code), T_D and the PFD edges from
benches/blocks/pfd.sp.

| No. | Change | Charge at 0.48 V, tt / slow / fast (fC) | T_D tt / slow / fast (ps) | Outcome |
|---|---|---|---|---|
| 0 | UPB and DNB inverters 6u/2u, RSTB resistor 1.6 um | +3.91 (1) / +6.81 (none) / +3.39 (3) | 155.0 / 200.2 / 118.3 | reference |
| 1 | UPB and DNB inverters 5u/4u (PMOS/NMOS), RSTB resistor 0.75 um for the heavier node | -0.34 (9) / +0.63 (7) / -1.43 (12) | 150.7 / 200.8 / 112.3 | met at tt. At slow +1.57 (5) at 0.35 V and -0.41 (9) at 0.75 V, at fast -1.55 (12) and +1.02 (6). Path mismatch 0.17 / 0.19 / 0.15 ps, UPB lead at set -6.4 / -9.6 / -3.5 ps, at reset 15.6 / 20.4 / 10.2 ps |
