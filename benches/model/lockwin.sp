lock window and reference loss for the model bench
* ----------------------------------------------------------------------------
* lockwin.sp  INWIN at one skew, REFOK with REF stopped or slow
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include @DRIVER@
@OPTION@

VDD  vdd  0 {vdd}
VDDL vddl 0 {vdd}
VEN  ensrc 0 {vdd}
REN  ensrc en 1k

* REF leads FB by the skew, with its own period, and stops at @REFSTOP@
VREFP refp 0 pulse(0 {vdd} 1n 50p 50p {@REFPER@/2-50p} @REFPER@)
BREFS refs 0 v = time < @REFSTOP@ ? v(refp) : 0
VFBS  fbs  0 pulse(0 {vdd} {1n+@SKEW@} 50p 50p 3.28335n 6.6667n)
XDREF vddl 0 refs ref driver
XDFB  vddl 0 fbs  fb  driver

XPFD vdd 0 en ref fb up upb dn dnb pfd
XWIN vdd 0 ref fb up dn inwin refok lockwin

* the pump and arbiter inputs on UP and DN, synchronisers on the outputs
CUP   up    0 15f
CDN   dn    0 15f
CUPB  upb   0 8f
CDNB  dnb   0 8f
CIN   inwin 0 5f
COK   refok 0 5f

.save v(ref) v(inwin) v(refok)
.control
set num_threads=1
@TRAN@
wrdata lockwin.dat v(ref) v(inwin) v(refok)
.endc
.end
