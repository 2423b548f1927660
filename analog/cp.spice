* ----------------------------------------------------------------------------
* cp.spice  Current-steering charge pump with dummy branch
* ----------------------------------------------------------------------------
.subckt cp VDD VSS EN I_CP UP UPB DN DNB PUP VBP VCP

* bias from I_CP
* The diode feeds VBP through an RC so that bias noise and the DAC's switching
* kicks are filtered before the UP source gate. No DC flows in the resistor.
* The diode has 17 units against the 120 units that source Icp at code 8, which
* centres Icp on the bias cell's spread over the corners (19.7 to 21.9 uA).
XMBIAS I_CP  I_CP  VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=17 ; 1.18 uA a unit
XRBP   I_CP  VBP   VSS       rppd         w=1u    l=96u   b=0  m=1  ; 25 kohm with the VBP gates
XMEN   VBP   EN    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=1 m=1  ; EN low parks VBP at VDD

* NMOS reference, wide-swing cascode
* The kit's lv NMOS loses over 10 % of its current between 0.2 and 0.5 V of
* drain voltage even at 4 um length, so every NMOS mirror that must hold its
* ratio over VCP is cascoded. vcn sets the bottom devices near 0.16 V, which
* keeps the sink's cascode saturated down to VCP 0.25 V at slow.
XMPN   vbn   VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=16 ; 19 uA to the NMOS side
XMNB   nref  vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=4
XMNBC  vbn   vcn   nref  VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=4
XMPC   vcn   VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=5
XMNC   vcn   vcn   VSS   VSS sg13_lv_nmos w=1.5u  l=1u    ng=1 m=1

* UP source and steering
* The source runs at a quarter of its first current density, so it stays
* saturated with 0.2 V across it at VCP 0.85 V and slow. The switch bodies sit
* on PUP to drop their threshold. Each switch needs its own n-well.
XMUP   PUP   VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=96 ; 80 % of Icp, the DAC adds 0 to 37.5 %
XMSU   VCP   UPB   PUP   PUP sg13_lv_pmos w=9u    l=0.13u ng=1 m=1  ; 70 mV at slow
XMSUD  dummy UP    PUP   PUP sg13_lv_pmos w=9u    l=0.13u ng=1 m=1

* DN sink and steering
* 29 units against the reference's 4 because the reference PMOS sits at a
* larger drain voltage than the UP source, so DN matches UP at code 8.
XMDN   sinkb vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=29
XMDC   sink  vcn   sinkb VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=29
XMSD   VCP   DN    sink  VSS sg13_lv_nmos w=8u    l=0.13u ng=1 m=1  ; 30 mV at VCP 0.25 V
XMSDD  dummy DNB   sink  VSS sg13_lv_nmos w=8u    l=0.13u ng=1 m=1

* dummy buffer input stage
* An NMOS and a PMOS OTA share the output amp, so the input range covers
* 0.25 V (PMOS pair) to 0.85 V (NMOS pair) at 1.14 V. The dummy node goes to
* the diode side of each OTA because the output stage inverts.
XMNA   mirn  dummy tailn VSS sg13_lv_nmos w=1u    l=1u    ng=1 m=1
XMNO   amp   VCP   tailn VSS sg13_lv_nmos w=1u    l=1u    ng=1 m=1
XMNT   tailn vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=4  ; 19 uA
XMLA   mirn  mirn  VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=1 m=1
XMLO   amp   mirn  VDD   VDD sg13_lv_pmos w=16u   l=1u    ng=1 m=1
XMPA   mirp  dummy tailp VDD sg13_lv_pmos w=1u    l=1u    ng=1 m=1
XMPO   amp   VCP   tailp VDD sg13_lv_pmos w=1u    l=1u    ng=1 m=1
XMPT   tailp VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=16 ; 19 uA
XMKA   kmir  mirp  VSS   VSS sg13_lv_nmos w=2u    l=4u    ng=1 m=4
XMKAC  mirp  vcn   kmir  VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=2
XMKO   kout  mirp  VSS   VSS sg13_lv_nmos w=2u    l=4u    ng=1 m=4
XMKOC  amp   vcn   kout  VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=2

* dummy buffer output stage
* The sink is cascoded like the DN sink, so the amp node moves little over VCP.
XMCS   dummy amp   VDD   VDD sg13_lv_pmos w=24u   l=0.5u  ng=1 m=1  ; amp near 0.65 V, inside both OTA ranges
XMCL   sinkc vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=8  ; 38 uA
XMCLC  dummy vcn   sinkc VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=8
XCC    amp   dummy       cap_cmim     w=14u   l=14u   m=1   ; Miller, 0.3 pF

* wires
CWvbn   vbn   VSS 2f ; wire
CWsink  sink  VSS 2f ; wire
CWsinkb sinkb VSS 2f ; wire
CWsinkc sinkc VSS 2f ; wire
CWnref  nref  VSS 2f ; wire
CWvcn   vcn   VSS 2f ; wire
CWkmir  kmir  VSS 2f ; wire
CWkout  kout  VSS 2f ; wire
CWdummy dummy VSS 2f ; wire
CWmirn  mirn  VSS 2f ; wire
CWmirp  mirp  VSS 2f ; wire
CWtailn tailn VSS 2f ; wire
CWtailp tailp VSS 2f ; wire
CWamp   amp   VSS 2f ; wire

.ends cp
