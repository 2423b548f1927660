# vco: weak start-up at low VCTRL

## 1 Failure

A single-band transient of the first netlist at tt (band 0, VCTRL stepped from 0.25 to 0.85 V) showed the
differential amplitude decaying from 540 mV to 70 mV while VCTRL sat below 0.55 V. After the pair was widened,
the slow run of benches/blocks/vco.sp still gave only 63 mV peak to peak on the tank in band 0 at
VCTRL = 0.25 V.

## 2 Cause

The loss was set by the varactor. With 0.5 um fingers the inverted channel at low gate overdrive has a
series resistance that brings the varactor Q near 7 at 4.8 GHz, and at 125 C with the coil at Q 10 the pair
(16 um, later 40 um a side) no longer had the loop gain to start.

## 3 Fix

The varactor fingers were shortened to 0.25 um, which raises their Q about fourfold, and the pair was widened
to 56 um a side. The slow run then gave more than 600 mV peak to peak on the tank in every band.

## 4 Second failure

The band-switched varactor units (analog/vco.spice) first took their gate bias through the same 4 kohm rppd
as the large groups. A start-up copy of the loaded oscillator at slow (band 0, VCTRL 0.25 V, I_VCO 16 uA,
stage 1 of the divider and the output buffer on the tank) rang down from 271 mV to 47 mV peak to peak over
30 ns, so it did not start.

## 5 Cause

The loss of an AC-coupled varactor branch is set by its bias resistor and its coupling ratio, not by the
size of its varactor. Seven branches a side at 4 kohm added about 1.2 mS a side, which is close to a fifth of
the coil's own loss.

## 6 Fix

The bias resistors of the switched units were scaled against their branch capacitance (20 kohm for the
one-device units, 11 kohm for the two-device units), which keeps their recovery time near 2 ns. The same
copy then settled at 389 mV peak to peak after 42 ns, and the osc bench checks every band at every corner
(start_swing_mvpp).
