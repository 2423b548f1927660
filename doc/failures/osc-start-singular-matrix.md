# osc: start-up deck stops on a singular matrix

## 1 Failure

With the divider's matched tails in place, the osc bench's start-up copy at tt, band 4, printed
"singular matrix: check nodes xsdiv1.ckn and xsdiv1.ckp" in its operating point, and the
project's ngspice runner fails any run with that message.

## 2 Cause

The .ic holds both tank nodes, and stage 1 of the divider takes its clock through cap_cmim
couplings onto gates biased by rppd resistors, so the first operating-point matrix at those
gates is nearly singular.

## 3 Fix

The loaded oscillator of benches/osc.py sets a .nodeset at the clock bias (0.775 V) on CKP, CKN
and CKB of stage 1. The start-up deck then runs without the message, and the osc bench met its
rows at tt in the CI run of commit 084a329.
