* ----------------------------------------------------------------------------
* vco.spice  NMOS cross-coupled LC oscillator with band bank
* ----------------------------------------------------------------------------
.subckt vco VDD VSS EN I_VCO VCTRL B0 B1 B2 TP TN CT

* ============================================================================
* Tail current
* ============================================================================
XMBIAS  I_VCO  I_VCO  VDD  VDD  sg13_lv_pmos  w=2u   l=0.3u   ng=1  m=1
XMTAIL  CT     I_VCO  VDD  VDD  sg13_lv_pmos  w=2u   l=0.3u   ng=1  m=195  ; 3.9 mA, swing for the buffer at slow on the bias cell's 17.4 uA
XMOFF   I_VCO  EN     VDD  VDD  sg13_lv_pmos  w=1u   l=0.13u  ng=1  m=1    ; EN low shuts the mirror

* ============================================================================
* Cross-coupled pair
* ============================================================================
XMP  TP  TN  VSS  VSS  sg13_lv_nmos  w=56u  l=0.13u  ng=28  m=1  ; start-up margin at slow
XMN  TN  TP  VSS  VSS  sg13_lv_nmos  w=56u  l=0.13u  ng=28  m=1

* ============================================================================
* Fixed tank capacitance
* ============================================================================
XCFIX  TP  TN  cap_cmim  w=20.6u  l=20.6u  m=1  ; centres the bands on 4.8 GHz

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
XCB0P  TP  bp0  cap_cmim  w=7u  l=7u  m=1  ; band steps of 58 to 81 MHz at tt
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
* Inversion-mode devices (sg13_lv_nmos, bulk on VSS, rfmode=1) stand in for the
* accumulation varactor, because the kit's svaricap stops a transient above 50 C.
* Three groups with staggered gate bias spread the C-V step over the window.

* low group, gates at the tank common mode
XVLP  VCTRL  TP  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=4   rfmode=1  ; fills in below 0.4 V
XVLN  VCTRL  TN  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=4   rfmode=1

* bias divider
* The divider draws about 210 uA so that vmid has a source resistance near
* 1.3 kohm. The gate nodes shift as the swing builds up and must recover within
* a few ns, because the recovery current flows through the varactors into VCTRL.
XRB1  VDD    vmid   VSS  rppd          w=4u  l=31.9u  b=0  m=1  ; vmid near 0.63 VDD
XRB2  vmid   vfoot  VSS  rppd          w=4u  l=55.1u  b=0  m=1
XMB   vfoot  EN     VSS  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=1  m=1  ; no divider current while off

* middle group
XCMP  TP   vmp   cap_cmim  w=16u  l=16u  m=1  ; coupling near four times the gate
XCMN  TN   vmn   cap_cmim  w=16u  l=16u  m=1
XRMP  vmp  vmid  VSS  rppd  w=0.5u  l=8u   b=0  m=1  ; 4 kohm, gate recovery near 3 ns
XRMN  vmn  vmid  VSS  rppd  w=0.5u  l=8u   b=0  m=1
XVMP  VCTRL  vmp  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=10  rfmode=1  ; step centred in the window
XVMN  VCTRL  vmn  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=10  rfmode=1

* high group, gates biased at VDD
XCHP  TP   vhp   cap_cmim  w=17u  l=17u  m=1  ; coupling near four times the gate
XCHN  TN   vhn   cap_cmim  w=17u  l=17u  m=1
XRHP  vhp  VDD   VSS  rppd  w=0.5u  l=8u   b=0  m=1
XRHN  vhn  VDD   VSS  rppd  w=0.5u  l=8u   b=0  m=1
XVHP  VCTRL  vhp  VCTRL  VSS  sg13_lv_nmos  w=3.4u  l=0.37u  ng=1  m=9   rfmode=1  ; long gates lift the C-V step toward 0.85 V
XVHN  VCTRL  vhn  VCTRL  VSS  sg13_lv_nmos  w=3.4u  l=0.37u  ng=1  m=9   rfmode=1

* ============================================================================
* Band-switched varactor
* ============================================================================
* Kvco grows as the cube of the frequency, so every bank unit carries its
* share of varactor. A set Bk parks its varactor gates at VSS, where the C-V
* is flat, and a higher band then keeps the same gain.
* The unit bias resistors are scaled up against their small branches. At 4 kohm
* the seven branches took enough Q to stop band 0 starting at slow.

* mid-bias selectors, vmid when the bit is clear
XMM0P  sel0  B0  vmid  VDD  sg13_lv_pmos  w=0.5u  l=0.13u  ; passes a static bias, minimum size
XMM0N  sel0  B0  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMM1P  sel1  B1  vmid  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMM1N  sel1  B1  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u
XMM2P  sel2  B2  vmid  VDD  sg13_lv_pmos  w=0.5u  l=0.13u
XMM2N  sel2  B2  VSS   VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* bit 0, one device a side on the middle bias
XCS0P  TP    vs0p  cap_cmim  w=7u  l=7u  m=1  ; smallest cap_cmim
XCS0N  TN    vs0n  cap_cmim  w=7u  l=7u  m=1
XRS0P  vs0p  sel0  VSS  rppd  w=0.5u  l=40u  b=0  m=1  ; 20 kohm, recovery near 2 ns
XRS0N  vs0n  sel0  VSS  rppd  w=0.5u  l=40u  b=0  m=1
XVS0P  VCTRL  vs0p  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=1  rfmode=1  ; about 4 % of the band-7 slope
XVS0N  VCTRL  vs0n  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=1  rfmode=1

* bit 1, one middle and one high device a side
XCS1MP  TP     vs1mp  cap_cmim  w=7u  l=7u  m=1  ; smallest cap_cmim
XCS1MN  TN     vs1mn  cap_cmim  w=7u  l=7u  m=1
XRS1MP  vs1mp  sel1   VSS  rppd  w=0.5u  l=40u  b=0  m=1  ; 20 kohm
XRS1MN  vs1mn  sel1   VSS  rppd  w=0.5u  l=40u  b=0  m=1
XVS1MP  VCTRL  vs1mp  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=1  rfmode=1
XVS1MN  VCTRL  vs1mn  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=1  rfmode=1
XCS1HP  TP     vs1hp  cap_cmim  w=7u  l=7u  m=1
XCS1HN  TN     vs1hn  cap_cmim  w=7u  l=7u  m=1
XRS1HP  vs1hp  on1    VSS  rppd  w=0.5u  l=40u  b=0  m=1
XRS1HN  vs1hn  on1    VSS  rppd  w=0.5u  l=40u  b=0  m=1
XVS1HP  VCTRL  vs1hp  VCTRL  VSS  sg13_lv_nmos  w=3.4u  l=0.37u  ng=1  m=1  rfmode=1
XVS1HN  VCTRL  vs1hn  VCTRL  VSS  sg13_lv_nmos  w=3.4u  l=0.37u  ng=1  m=1  rfmode=1

* bit 2, two middle and two high devices a side
XCS2MP  TP     vs2mp  cap_cmim  w=10u  l=10u  m=1  ; keeps the coupling ratio of bit 1
XCS2MN  TN     vs2mn  cap_cmim  w=10u  l=10u  m=1
XRS2MP  vs2mp  sel2   VSS  rppd  w=0.5u  l=22u  b=0  m=1  ; 11 kohm, recovery near 2 ns
XRS2MN  vs2mn  sel2   VSS  rppd  w=0.5u  l=22u  b=0  m=1
XVS2MP  VCTRL  vs2mp  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=2  rfmode=1
XVS2MN  VCTRL  vs2mn  VCTRL  VSS  sg13_lv_nmos  w=5u  l=0.25u  ng=1  m=2  rfmode=1
XCS2HP  TP     vs2hp  cap_cmim  w=10u  l=10u  m=1
XCS2HN  TN     vs2hn  cap_cmim  w=10u  l=10u  m=1
XRS2HP  vs2hp  on2    VSS  rppd  w=0.5u  l=22u  b=0  m=1
XRS2HN  vs2hn  on2    VSS  rppd  w=0.5u  l=22u  b=0  m=1
XVS2HP  VCTRL  vs2hp  VCTRL  VSS  sg13_lv_nmos  w=3.4u  l=0.37u  ng=1  m=2  rfmode=1
XVS2HN  VCTRL  vs2hn  VCTRL  VSS  sg13_lv_nmos  w=3.4u  l=0.37u  ng=1  m=2  rfmode=1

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
CWsel0   sel0   VSS  2f  ; wire
CWsel1   sel1   VSS  2f  ; wire
CWsel2   sel2   VSS  2f  ; wire
CWvs0p   vs0p   VSS  2f  ; wire
CWvs0n   vs0n   VSS  2f  ; wire
CWvs1mp  vs1mp  VSS  2f  ; wire
CWvs1mn  vs1mn  VSS  2f  ; wire
CWvs1hp  vs1hp  VSS  2f  ; wire
CWvs1hn  vs1hn  VSS  2f  ; wire
CWvs2mp  vs2mp  VSS  2f  ; wire
CWvs2mn  vs2mn  VSS  2f  ; wire
CWvs2hp  vs2hp  VSS  2f  ; wire
CWvs2hn  vs2hn  VSS  2f  ; wire
CWvfoot  vfoot  VSS  2f  ; wire
.ends vco
