# bias: start-up fault caught by no row

## 1 Failure

The fault bias_startup (the bias without XMSU) named row phase_margin. In the CI run of commit
084a329 the faulted model bench stopped on the dead bias and printed no figure, so no item of
phase_margin went from pass to fail, and signoff counted the fault as not caught.

## 2 Cause

The model bench rightly prints nothing when a block fails, so a row judged on its figures
cannot show a dead bias as a failing value.

## 3 Fix

benches/bias.py runs the bias deck alone at every corner and prints its output currents and
start time as figures, judged by rows bias_current_low, bias_current_high and bias_start. The
fault now names bias_current_low, which reads 0 uA at tt and fast on a patched copy.
