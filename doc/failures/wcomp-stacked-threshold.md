# wcomp: stacked-threshold comparator at the crossings

## 1 Failure

A smaller cell was tried without the divider reference. The high comparator was a single NMOS on VCTRL
whose source sat on a diode-connected NMOS, so the trip was the sum of two gate-source voltages, and the
low comparator was a PMOS follower on VCTRL driving an NMOS on the same diode. A DC sweep of VCTRL with
the bias cell met the three corners (WHI trips near 855, 850 and 851 mV with L = 0.2 um devices), but at
ss, 1.14 V and -40 C WHI did not trip below 1 V, and at ff, 1.26 V and 125 C it tripped at 648 mV.

## 2 Cause

The two thresholds add their process and temperature shifts. At the corners the ss hot and ff cold
shifts cancel, but at the crossings they add, twice over. Long devices spread less at the crossings but
more at the corners (WHI from 788 to 886 mV with L = 1 um).

## 3 Fix

The divider reference on XMNR was kept, which scales a single threshold. The cell was made smaller in
the output and enable logic instead.
