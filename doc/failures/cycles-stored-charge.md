# Cycles bench: stored charge with the varactor load read wrong signs

The cycles bench first judged each cycle's pump charge from the change of the charge stored on
the filter, C1, C2 and C3 with the oscillator's measured VCTRL load added to C3, sampled halfway
between REF edges. In a clean-clone run of .ci/run the bench then read one wrong sign at slow
and two at fast, in the last cycles. Its count of 32 held in every cycle.

VCTRL rose by about 14 mV over the first cycles and then fell back, while the pump still
pushed UP charge in every cycle. The varactor's charge does not follow a fixed capacitance
times VCTRL while the tank settles, so weighting the VCTRL swing by the measured load mixed the
oscillator's own charge into the pump's.

The bench now takes the pump's charge from the current law at VCP: the charge on C2 and the VCP
wire plus the currents through R1 and R2, with the filter fitted at the corner
(measure.pump_charges). The varactor lies beyond R2 and drops out. The next clean-clone run of
.ci/run read positive charges in all ten cycles at every corner.
