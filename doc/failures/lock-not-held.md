# Whole transistor loop not held within 20 ps in 0.9 us

The lock bench of the sign-off run at tt (bench lock, 0.9 us after the first REF edge) printed
no lock time. The loop pulled in from a 264 ps start but undershot to -118 ps at 0.18 us, and
its error was still falling from -30 ps by about 2 ps every 50 ns when the run ended. The trim
stepped the DAC 8 7 8 7 6 over the same time, each step moving the static error by a few
picoseconds.

Two causes were seen. The undershoot of nearly half the start error means less phase margin
than the plan's 56 degrees: the oscillator loads VCTRL with about 1.2 pF where the filter was
budgeted for 0.14 to 0.41 pF, and Kvco sits near 300 MHz/V. The trim also started four codes
above the code the loop settles at (the settle runs end near code 3 at tt), because the preset
comes from a zero-skew pump run that reads code 9. Not fixed yet: the filter must be
re-budgeted with the measured varactor load, and the preset must come from the loop's own
settled code. The rows loop_lock and power stand in signoff/pending.

Fixed. The undershoot came mostly from the preset rather than the margin. The free run that set
VCTRL had no XSPICE part and ran at trtol 7, while the closed deck with d_cosim ran at trtol 1,
so the tank started 5.4 MHz fast. Every loop deck now takes one solver setting
(benches/solver.py), and the preset comes from free runs that carry the trim logic in reset.
The filter also starts 12.4 mV below the lock voltage, the offset that model/phase_domain.py
gives to cancel the slow mode. The bench lock then pulled in from 276 ps, undershot to about
-55 ps against a final error near -31 ps, and held lock from about 0.22 us.
