# Oscillator pushed current into VCTRL

The first cycles run at tt showed VCTRL 6.4 mV above VCP at the start of the closed loop,
although both were preset to the same voltage. The oscillator sourced about 1.3 uA into the
control node through the 5 kohm of R2. The pump must cancel such a current every REF cycle
(about 9 fC), more than the trim DAC's whole range, so the loop would settle with a static
phase error of tens of picoseconds that the trim cannot remove.

The varactor gates biased near VDD leaked into the channel at VCTRL. The oscillator was changed
at that cause (see vco-vctrl-leakage.md) and its bench now prints the leakage at every corner.

The tail of that start-up still read 116.9 nA in the leak bench at fast, where the swing is largest. The
varactor bias divider was made stiffer at that cause (see vco-leak-bias-recovery.md).
