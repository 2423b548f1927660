* ----------------------------------------------------------------------------
* dac.spice  4-bit binary trim DAC on the UP source
* ----------------------------------------------------------------------------
.subckt dac VDD VSS VBP D0 D1 D2 D3 PUP

* binary sources
* The unit is the UP source unit (2u/2u at 1.18 uA). A LSB is six units
* (5 % of Icp), because at slow the error at code 8 reaches -21 ps over the
* mismatch samples and the arbiter asks up only a few ps above zero.
XMS0  src0 VBP VDD VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=6  ; 7.1 uA
XMS1  src1 VBP VDD VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=12 ; 14.1 uA
XMS2  src2 VBP VDD VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=24 ; 28.2 uA
XMS3  src3 VBP VDD VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=48 ; 56.5 uA

* steering into PUP
XMW0  PUP  inv0 src0 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1  ; 1 um a LSB in every switch
XMW1  PUP  inv1 src1 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=2
XMW2  PUP  inv2 src2 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=4
XMW3  PUP  inv3 src3 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=8

* dump to VSS
* A cleared bit keeps its source on into VSS, so its node sits about one Vsg
* up and the source is already in saturation when the bit is set.
XMD0  VSS  D0   src0 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMD1  VSS  D1   src1 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=2
XMD2  VSS  D2   src2 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=4
XMD3  VSS  D3   src3 VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=8

* bit inverters
XMP0  inv0 D0   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMN0  inv0 D0   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMP1  inv1 D1   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMN1  inv1 D1   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMP2  inv2 D2   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMN2  inv2 D2   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMP3  inv3 D3   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMN3  inv3 D3   VSS  VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1

* wires
CWsrc0 src0 VSS 2f ; wire
CWsrc1 src1 VSS 2f ; wire
CWsrc2 src2 VSS 2f ; wire
CWsrc3 src3 VSS 2f ; wire
CWinv0 inv0 VSS 2f ; wire
CWinv1 inv1 VSS 2f ; wire
CWinv2 inv2 VSS 2f ; wire
CWinv3 inv3 VSS 2f ; wire

.ends dac
