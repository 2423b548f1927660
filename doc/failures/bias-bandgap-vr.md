# bias: bandgap V/R cell, attempts that were not kept

## 1 Failure

The beta multiplier's outputs followed 1/(mu Cox R^2), 12.1 to 30.2 uA over the crossings. The cell was
redesigned as a Banba bandgap on pnpMPA whose branch current is a bandgap voltage over rppd of w=1u, folded into
the eight sinks, with the beta multiplier kept to bias the amplifier and the reference start-up. The first
version met every bias row, but read 20.93 uA at tt and 24.47 uA at fast, 2 % over the 24 uA limit once
centred. The attempts below were made on the DC operating point of the cell with a diode load at each corner
and crossing (a scratch deck with the project's corner headers).

## 2 Cause

The fold mirror, not the bandgap, holds the excess. The PMOS mirror from a branch to the fold stays at 4.04 to
4.05 over every case, while the NMOS sink against its diode reads 0.995 to 1.072. The kit's lv NMOS has an
output conductance of about 0.25 per volt at l=2u and 0.2 per volt at l=4u, and the diode load holds each sink
0.03 to 0.28 V above the diode's drain. The reference itself moves 0.694 to 0.711 V.

The amplifier's offset is set by the load pair. The core gives 9.4 uA at tt (weak inversion, so the current
halves rather than quarters when R doubles), which puts each side of the amplifier at a branch's current.

## 3 Fix

The branch resistors (RA, RB, R0 and R3) were scaled by 1.0465, which centres the sinks at 20.08 uA at tt and
leaves 17.41 to 23.49 uA over the corners and crossings. The load pair stays at the branch size.

The attempts are listed in the following table.

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | First cell, branches w=4u l=2u, sinks w=4u l=2u | 20.93 uA at tt, 18.14 to 24.47 uA, VREF 0.693 to 0.711 V | yes, resized |
| 2 | Branch and fold PMOS at w=8u l=4u | 24.32 uA at fast, no gain | no |
| 3 | Fold diode and sinks at w=8u l=4u as well | 24.26 uA at fast, no gain | no |
| 4 | Amplifier load at w=2u, taken for half a branch's current | offset 4.7 mV at tt, VREF 0.719 to 0.764 V, a spread of 6.1 % against 2.4 % | no |
| 5 | Branch resistors scaled by 1.0465 | 20.08 uA at tt, 17.41 to 23.49 uA, VREF 0.694 to 0.711 V | yes |

## 4 Start-up fault

Without the core's start-up (XMSU) the cell still starts, 1329 ns after EN at tt, so a
patch that removes XMSU does not leave the bias dead. The fault removes the reference start-up (XMSG), which
leaves every output at a few nanoamps after EN rises and after the supply ramp at tt, slow and fast.

## 5 VBP settling

The pump bench raises EN on the bias cell and the pump together and times UP at code 8 to 1 % of its final
value. It reads 1062 ns at tt, 1139 ns at slow and 979 ns at fast against 640 ns. The bias cell's outputs hold
within 5 % after 114 to 128 ns, so the pump's own VBP filter sets the figure (XRBP, 25 kohm into the source
gates, a time constant near 200 ns). On a scratch copy of the pump, XRBP at 10 kohm gave 607 ns at slow and
at 5 kohm 434 ns. The resistor belongs to the pump cell and is left as it stands.
