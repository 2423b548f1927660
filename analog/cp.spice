* ----------------------------------------------------------------------------
* cp.spice  Current-steering charge pump with dummy branch
* ----------------------------------------------------------------------------
.subckt cp VDD VSS EN I_CP UP UPB DN DNB PUP VBP VCP

* bias from I_CP
* The diode feeds VBP through an RC so that bias noise and the DAC's switching
* kicks are filtered before the UP source gate. No DC flows in the resistor.
* The diode has 17 units against 120 in the UP path at code 8, which puts Icp
* near 144 uA at tt. The bias cell's V/R outputs follow rppd, so Icp runs from
* about 124 uA at slow to 170 uA at fast while Icp R1 holds.
* The RC corner sits near 6 MHz, so VBP settles inside the bias cell's own
* start time after EN (the pump is enabled as the band search begins).
XMBIAS I_CP  I_CP  VDD   VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=17 ; 20 uA
XRBP   I_CP  VBP   VSS       rppd         w=1u    l=19.1u b=0  m=1  ; 5 kohm with the VBP gates
XMEN   VBP   EN    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=1 m=1  ; EN low parks VBP at VDD
XMPN   vbn   VBP   VDD   VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=16 ; 19 uA to the NMOS side
XMNB   vbn   vbn   VSS   VSS sg13_lv_nmos w=4.1u  l=4u    ng=1 m=4  ; 4.1 um sets DN onto UP at tt

* UP source and steering
* The switch bodies sit on PUP to drop their threshold, which buys headroom
* for the source at VCP 0.85 V. Each switch needs its own n-well.
XMUP   PUP   VBP   VDD   VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=72 ; 85 uA, the DAC adds 0 to 90 units
XMSU   VCP   UPB   PUP   PUP sg13_lv_pmos w=4.5u  l=0.13u ng=1 m=1  ; widest under 5 fF a gate
XMSUD  dummy UP    PUP   PUP sg13_lv_pmos w=4.5u  l=0.13u ng=1 m=1

* DN sink and steering
XMDN   sink  vbn   VSS   VSS sg13_lv_nmos w=4u    l=4u    ng=1 m=30 ; 141 uA, long for flat current over VCP
XMSD   VCP   DN    sink  VSS sg13_lv_nmos w=3u    l=0.13u ng=1 m=1  ; widest under 5 fF a gate
XMSDD  dummy DNB   sink  VSS sg13_lv_nmos w=3u    l=0.13u ng=1 m=1

* dummy buffer input stage
* An NMOS and a PMOS OTA share the output amp, so the input range covers
* 0.25 V (PMOS pair) to 0.85 V (NMOS pair) at 1.14 V. The dummy node goes to
* the diode side of each OTA because the output stage inverts.
XMNA   mirn  dummy tailn VSS sg13_lv_nmos w=3u    l=0.5u  ng=1 m=1
XMNO   amp   VCP   tailn VSS sg13_lv_nmos w=3u    l=0.5u  ng=1 m=1
XMNT   tailn vbn   VSS   VSS sg13_lv_nmos w=4u    l=4u    ng=1 m=4  ; 20 uA
XMLA   mirn  mirn  VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=1 m=1
XMLO   amp   mirn  VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=1 m=1
XMPA   mirp  dummy tailp VDD sg13_lv_pmos w=2u    l=0.5u  ng=1 m=1
XMPO   amp   VCP   tailp VDD sg13_lv_pmos w=2u    l=0.5u  ng=1 m=1
XMPT   tailp VBP   VDD   VDD sg13_lv_pmos w=2u    l=2u    ng=1 m=16 ; 20 uA
XMKA   mirp  mirp  VSS   VSS sg13_lv_nmos w=2u    l=4u    ng=1 m=4
XMKO   amp   mirp  VSS   VSS sg13_lv_nmos w=2u    l=4u    ng=1 m=4

* dummy buffer output stage
XMCS   dummy amp   VDD   VDD sg13_lv_pmos w=24u   l=0.5u  ng=1 m=1  ; amp near 0.65 V, inside both OTA ranges
XMCL   dummy vbn   VSS   VSS sg13_lv_nmos w=4u    l=4u    ng=1 m=8  ; 40 uA
XCC    amp   dummy       cap_cmim     w=14u   l=14u   m=1   ; Miller, 0.3 pF

* wires
CWvbn   vbn   VSS 2f ; wire
CWsink  sink  VSS 2f ; wire
CWdummy dummy VSS 2f ; wire
CWmirn  mirn  VSS 2f ; wire
CWmirp  mirp  VSS 2f ; wire
CWtailn tailn VSS 2f ; wire
CWtailp tailp VSS 2f ; wire
CWamp   amp   VSS 2f ; wire

.ends cp
