# cml_div2: tails drew more than their mirror ratio

## 1 Failure

Stage 1 (k=2) drew about 1.05 mA where 0.64 mA was meant, and the later stages drew more than their share in
the same way. The tails were single fingers of 64 um times k, mirrored from a 4 um reference diode.

## 2 Cause

In the kit's PSP models the current density at equal Vgs grows with finger width, so a wide single finger
carries more current per micrometre than the 4 um diode and the mirror does not hold its width ratio. The same held for the cml2cmos tail (one 16 um finger on a 2 um diode).

## 3 Fix

Every tail is now built of fingers equal to its diode (w=4u, m=16k in cml_div2 and w=2u, m=8 in cml2cmos), so
the ratio is set by the finger count. With the smaller current the load resistors were lengthened from l=8u to
l=12u to hold the swing. The divider bench on the loaded tank read 0.59 mA for stage 1 at tt (the run of
commit 2898f0c, whose deck fed the chain from the bias cell) and 0.54 to 0.65 mA at the crossings where it
ran. At 1.14 V and 125 C the chain no longer divides, which doc/failures/divider-crossings.md describes.
