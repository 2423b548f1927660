* ----------------------------------------------------------------------------
* vco.spice  NMOS cross-coupled LC oscillator with band bank
* ----------------------------------------------------------------------------
.subckt vco VDD VSS EN I_VCO VCTRL B0 B1 B2 TP TN CT

* ============================================================================
* Tail current
* ============================================================================
XMBIAS  I_VCO  I_VCO  VDD  VDD  sg13_lv_pmos  w=2u   l=0.3u   ng=1  m=1
XMTAIL  CT     I_VCO  VDD  VDD  sg13_lv_pmos  w=2u   l=0.3u   ng=1  m=145  ; 2.9 mA
XMOFF   I_VCO  EN     VDD  VDD  sg13_lv_pmos  w=1u   l=0.13u  ng=1  m=1    ; EN low shuts the mirror

* ============================================================================
* Cross-coupled pair
* ============================================================================
XMP  TP  TN  VSS  VSS  sg13_lv_nmos  w=56u  l=0.13u  ng=28  m=1  ; start-up margin at slow
XMN  TN  TP  VSS  VSS  sg13_lv_nmos  w=56u  l=0.13u  ng=28  m=1

* ============================================================================
* Fixed tank capacitance
* ============================================================================
XCFIX  TP  TN  cap_cmim  w=21u  l=21u  m=1  ; centres the bands on 4.8 GHz

* ============================================================================
* Band bank
* ============================================================================
* bit drivers
XMI0N  on0  B0  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMI0P  on0  B0  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XMI1N  on1  B1  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMI1P  on1  B1  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XMI2N  on2  B2  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMI2P  on2  B2  VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u

* unit capacitors
XCB0P  TP  bp0  cap_cmim  w=7u  l=7u  m=1  ; step under 80 MHz in band 7
XCB0N  TN  bn0  cap_cmim  w=7u  l=7u  m=1
XCB1P  TP  bp1  cap_cmim  w=7u  l=7u  m=2
XCB1N  TN  bn1  cap_cmim  w=7u  l=7u  m=2
XCB2P  TP  bp2  cap_cmim  w=7u  l=7u  m=4
XCB2N  TN  bn2  cap_cmim  w=7u  l=7u  m=4

* unit switches
XMS0P  bp0  on0  VSS  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=15  m=1  ; unit Q near 20
XMS0N  bn0  on0  VSS  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=15  m=1
XMS1P  bp1  on1  VSS  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=15  m=2
XMS1N  bn1  on1  VSS  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=15  m=2
XMS2P  bp2  on2  VSS  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=15  m=4
XMS2N  bn2  on2  VSS  VSS  sg13_lv_nmos  w=30u  l=0.13u  ng=15  m=4

* ============================================================================
* Varactor
* ============================================================================
* Inversion-mode devices (sg13_lv_nmos, bulk on VSS, rfmode=1) stand in for an
* accumulation varactor, because the kit's svaricap stops a transient above 50 C.
* low third, gates at the tank common mode
* Short fingers keep the inverted channel from loading the tank at slow.
XVLP  VCTRL  TP  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=9   rfmode=1
XVLN  VCTRL  TN  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=9   rfmode=1

* bias divider
* The divider draws about 110 uA so that vmid has a source resistance near
* 2 kohm. The gate nodes shift as the swing builds up and must recover within
* a few ns, because the recovery current flows through the varactors into VCTRL.
XRB1  VDD    vhigh  VSS  rppd          w=2u  l=2.5u   b=0  m=1  ; vhigh near 0.97 VDD
XRB2  vhigh  vmid   VSS  rppd          w=2u  l=22.5u  b=0  m=1  ; vmid near 0.71 VDD
XRB3  vmid   vfoot  VSS  rppd          w=2u  l=62u    b=0  m=1
XMB   vfoot  EN     VSS  VSS  sg13_lv_nmos  w=4u  l=0.13u  ng=1  m=1  ; no divider current while off

* middle third
XCMP  TP   vmp   cap_cmim  w=16u  l=16u  m=1
XCMN  TN   vmn   cap_cmim  w=16u  l=16u  m=1
XRMP  vmp  vmid  VSS  rppd  w=0.5u  l=8u   b=0  m=1  ; 4 kohm, gate recovery near 3 ns
XRMN  vmn  vmid  VSS  rppd  w=0.5u  l=8u   b=0  m=1
XVMP  VCTRL  vmp  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=9   rfmode=1
XVMN  VCTRL  vmn  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=9   rfmode=1

* high third
XCHP  TP   vhp   cap_cmim  w=18u  l=18u  m=1
XCHN  TN   vhn   cap_cmim  w=18u  l=18u  m=1
XRHP  vhp  vhigh  VSS  rppd  w=0.5u  l=8u   b=0  m=1
XRHN  vhn  vhigh  VSS  rppd  w=0.5u  l=8u   b=0  m=1
XVHP  VCTRL  vhp  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=9   rfmode=1
XVHN  VCTRL  vhn  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=9   rfmode=1

* ============================================================================
* Wires
* ============================================================================
CWon0  on0  VSS  2f  ; wire
CWon1  on1  VSS  2f  ; wire
CWon2  on2  VSS  2f  ; wire
CWbp0  bp0  VSS  2f  ; wire
CWbn0  bn0  VSS  2f  ; wire
CWbp1  bp1  VSS  2f  ; wire
CWbn1  bn1  VSS  2f  ; wire
CWbp2  bp2  VSS  2f  ; wire
CWbn2  bn2  VSS  2f  ; wire
CWvmp    vmp    VSS  2f  ; wire
CWvmn    vmn    VSS  2f  ; wire
CWvhp    vhp    VSS  2f  ; wire
CWvhn    vhn    VSS  2f  ; wire
CWvmid   vmid   VSS  2f  ; wire
CWvhigh  vhigh  VSS  2f  ; wire
CWvfoot  vfoot  VSS  2f  ; wire
.ends vco
