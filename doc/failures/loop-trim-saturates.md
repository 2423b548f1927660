# Trim saturated in the first settle run

## 1 Case

The first settle run at tt (python3 benches/settle.py --corner tt) locked in 0.55 us, but the trim
ran from its preset code 0 straight into saturation and printed the sequence 8 0 8. At code 0 the
static phase error was still -4 ps (FB early), so the arbiter asked for less UP current for four
blocks, SAT was set and the code returned to 8, where the error settled at -22 ps.

## 2 Cause

With REF and FB from one edge, the zero-skew pump run of the same bench gave 3.3 fC more UP than DN
charge a cycle at code 8, although the pump alone with equal ideal pulses gave 1.35 fC more DN
charge and the PFD paths matched within 0.02 ps. The UPB and DNB complements were skewed from UP
and DN by 12 to 23 ps, differently on the two sides, and the pump's steering switches follow the
complements. The imbalance is larger than the DAC's -20 % range can cancel.

## 3 Fix

The PFD and pump were reworked at that cause (pfd-cp-zero-skew-imbalance.md), and the bench refuses
a zero-skew code outside the range.
