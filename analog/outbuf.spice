* ----------------------------------------------------------------------------
* outbuf.spice  CML output buffer into the ADC load
* ----------------------------------------------------------------------------
.subckt outbuf VDD VSS EN I_BUF INP INN OUTP OUTN

* ============================================================================
* Tail current
* ============================================================================
XMBIAS  I_BUF  I_BUF  VDD  VDD  sg13_lv_pmos  w=2u  l=0.3u   ng=1  m=1
XMTAIL  tail   I_BUF  VDD  VDD  sg13_lv_pmos  w=2u  l=0.3u   ng=1  m=290  ; 5.8 mA, 600 mV p-p at slow with the bias at 17.4 uA
XMOFF   I_BUF  EN     VDD  VDD  sg13_lv_pmos  w=1u  l=0.13u  ng=1  m=1    ; EN low shuts the mirror

* ============================================================================
* Input coupling
* ============================================================================
* The gates sit at VSS so that the PMOS pair keeps its tail in saturation
* while the tank common mode sits one NMOS Vgs above ground.
XCINP  INP  gp   cap_cmim  w=20u   l=20u  m=1  ; 600 fF, ten times the gate
XCINN  INN  gn   cap_cmim  w=20u   l=20u  m=1
XRGP   gp   VSS  VSS  rppd  w=0.5u  l=20u  b=0  m=1
XRGN   gn   VSS  VSS  rppd  w=0.5u  l=20u  b=0  m=1

* ============================================================================
* Switching pair and loads
* ============================================================================
XMP    OUTN  gp  tail  VDD  sg13_lv_pmos  w=64u  l=0.13u  ng=32  m=1  ; full switching at slow
XMN    OUTP  gn  tail  VDD  sg13_lv_pmos  w=64u  l=0.13u  ng=32  m=1
XRLP   OUTP  VSS  VSS  rppd  w=6u  l=3.6u  b=0  m=1  ; about 160 ohm against the ADC load
XRLN   OUTN  VSS  VSS  rppd  w=6u  l=3.6u  b=0  m=1

* ============================================================================
* Wires
* ============================================================================
CWtail  tail  VSS  2f  ; wire
CWgp    gp    VSS  2f  ; wire
CWgn    gn    VSS  2f  ; wire
.ends outbuf
