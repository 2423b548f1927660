# Trim co-simulation: missing logic image

## 1 Case

Without trim_cosim.vvp in the run folder, ngspice warned of mismatched input and output counts and
ended with every code bit at zero, and in one run of tests/test_trim_rule.py it waited on a lock
until stopped.

## 2 Fix

benches/cosim.py builds the image into the run folder before every run and fails when iverilog, a
source or ivlng is missing. The deck's own check on the reset code and the preset catches an image
whose outputs never move, and the test of that case uses a stub image with a timeout.
