* ----------------------------------------------------------------------------
* lpf.spice  Third-order passive loop filter
* ----------------------------------------------------------------------------
.subckt lpf VSS VCP VCTRL

* zero and integrator
XR1   VCP  zero  VSS  rppd     w=1u    l=38.3u  b=0 m=1 ; 10 kohm with the 35 ohm heads
XC1   zero VSS        cap_cmim w=81.6u l=81.6u  m=5      ; 50.0 pF
CWzero zero VSS 2f ; wire

* ripple pole at VCP
XC2   VCP  VSS        cap_cmim w=14.1u l=14.1u  m=1      ; 0.30 pF

* second pole at VCTRL
* C3 is small because the running varactor adds 0.76 to 1.44 pF beside it at
* the lock points of the three corners.
XR2   VCP  VCTRL VSS  rppd     w=1u    l=9.5u   b=0 m=1 ; 2.5 kohm
XC3   VCTRL VSS       cap_cmim w=14.1u l=14.1u  m=1      ; 0.30 pF

.ends lpf
