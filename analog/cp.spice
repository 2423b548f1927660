* ----------------------------------------------------------------------------
* cp.spice  Current-steering charge pump with dummy branch
* ----------------------------------------------------------------------------
.subckt cp VDD VSS EN I_CP UP UPB DN DNB PUP VBP VCP

* bias from I_CP
* The diode feeds VBP through an RC so that bias noise and the DAC's switching
* kicks are filtered before the UP source gate. No DC flows in the resistor.
* The diode units are 8.2 um wide against 8 um in every source, which scales
* Icp by 0.976 and centres it on the bias cell's spread over the corners.
XMBIAS I_CP  I_CP  VDD   VDD sg13_lv_pmos w=8.2u  l=2u    ng=1 m=17 ; 17 against 120 source units at code 8
XRBP   I_CP  VBP   VSS       rppd         w=1u    l=96u   b=0  m=1  ; 25 kohm with the VBP gates
XMEN   VBP   EN    VDD   VDD sg13_lv_pmos w=8u    l=0.13u ng=1 m=1  ; EN low parks VBP at VDD

* NMOS reference, wide-swing cascode
* The kit's lv NMOS loses over 10 % of its current between 0.2 and 0.5 V of
* drain voltage even at 4 um length, so every NMOS mirror that must hold its
* ratio over VCP is cascoded. vcn sets the bottom devices near 0.16 V, which
* keeps the sink's cascode saturated down to VCP 0.25 V at slow. The
* reference carries half the DN current, because its mismatch against the UP
* source dominated the random UP against DN error at 19 uA.
XMPN   vbn   VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=64 ; 74 uA to the NMOS side
XMNB   nref  vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=17
XMNBC  vbn   vcn   nref  VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=17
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
* 31 units against the reference's 17 because the reference PMOS sits at a
* larger drain voltage than the UP source, so DN matches UP at code 8.
XMDN   sinkb vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=31
XMDC   sink  vcn   sinkb VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=31
XMSD   VCP   DN    sink  VSS sg13_lv_nmos w=8u    l=0.13u ng=1 m=1  ; 30 mV at VCP 0.25 V
XMSDD  dummy DNB   sink  VSS sg13_lv_nmos w=8u    l=0.13u ng=1 m=1

* dummy buffer input pairs
* Both pairs fold into one cascoded summing stage, so neither pair's drain
* sees the amp node. With a shared amp node one pair or the other went into
* triode at the window's ends (0.85 V at slow, 0.25 V at fast).
XMNA   fap   dummy tailn VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=1
XMNO   fop   VCP   tailn VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=1
XMNT   tailn vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=4  ; 17 uA
XMPA   fan   dummy tailp VDD sg13_lv_pmos w=16u   l=2u    ng=1 m=2
XMPO   fon   VCP   tailp VDD sg13_lv_pmos w=16u   l=2u    ng=1 m=2
XMPT   tailp VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=16 ; 18 uA

* folded summing stage
XMFA   fap   VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=24 ; 27 uA, above a whole NMOS tail
XMFO   fop   VBP   VDD   VDD sg13_lv_pmos w=8u    l=2u    ng=1 m=24
XMGA   left  vpc   fap   VDD sg13_lv_pmos w=16u   l=0.5u  ng=1 m=1
XMGO   amp   vpc   fop   VDD sg13_lv_pmos w=16u   l=0.5u  ng=1 m=1
XMHA   left  vcn   fan   VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=2
XMHO   amp   vcn   fon   VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=2
XMKA   fan   left  VSS   VSS sg13_lv_nmos w=4u    l=1u    ng=1 m=2  ; small gate load on left, mirror pole above 300 MHz
XMKO   fon   left  VSS   VSS sg13_lv_nmos w=4u    l=1u    ng=1 m=2

* PMOS cascode bias
XMQP   vpc   vpc   VDD   VDD sg13_lv_pmos w=2u    l=4u    ng=1 m=1  ; puts fap and fop about 0.25 V below VDD
XMQN   vpc   vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=1  ; 4.4 uA

* dummy buffer output stage
* The 3 kohm nulling resistor moves the Miller zero out of the right half
* plane. Without it the loop had under 20 degrees of margin at tt.
XMCS   dummy amp   VDD   VDD sg13_lv_pmos w=24u   l=0.5u  ng=1 m=1
XMCL   sinkc vbn   VSS   VSS sg13_lv_nmos w=8u    l=2u    ng=1 m=16 ; 70 uA
XMCLC  dummy vcn   sinkc VSS sg13_lv_nmos w=16u   l=0.5u  ng=1 m=16
XRZ    amp   ccn   VSS       rppd         w=1u    l=12u   b=0  m=1  ; 3.1 kohm
XCC    ccn   dummy       cap_cmim     w=28u   l=28u   m=1   ; Miller, 1.2 pF

* wires
CWvbn   vbn   VSS 2f ; wire
CWsink  sink  VSS 2f ; wire
CWsinkb sinkb VSS 2f ; wire
CWsinkc sinkc VSS 2f ; wire
CWnref  nref  VSS 2f ; wire
CWvcn   vcn   VSS 2f ; wire
CWdummy dummy VSS 2f ; wire
CWtailn tailn VSS 2f ; wire
CWtailp tailp VSS 2f ; wire
CWamp   amp   VSS 2f ; wire
CWleft  left  VSS 2f ; wire
CWfap   fap   VSS 2f ; wire
CWfop   fop   VSS 2f ; wire
CWfan   fan   VSS 2f ; wire
CWfon   fon   VSS 2f ; wire
CWvpc   vpc   VSS 2f ; wire
CWccn   ccn   VSS 2f ; wire

.ends cp
