* ----------------------------------------------------------------------------
* bias.spice  Bandgap V/R bias on rppd, eight sinks
* ----------------------------------------------------------------------------
.subckt bias VDD VSS EN I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP

* beta multiplier core
* The core only biases the amplifier and the reference start-up, so its
* 1/(mu Cox R^2) spread stays out of the outputs.
XMN1 VN     VN   VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; long for output resistance
XMN2 VP     VN   NS   VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=4 ; K = 4
XMP3 VP     VP   VDD  VDD sg13_lv_pmos w=4u    l=1u    ng=1 m=2 ; 9 uA a branch at tt
XMP4 VN     VP   VDD  VDD sg13_lv_pmos w=4u    l=1u    ng=1 m=2 ; as XMP3
XR1  NS     VSS  VSS  rppd w=1u l=52u  b=0 m=1                  ; weak inversion, 9 uA at tt

* core start-up
* XMSU passes a fraction of a microamp from VP into VN while EN is high. The
* reference start-up needs the core running, and without XMSU the core takes
* over a microsecond to leave its zero-current state.
XMSU VP     EN   VN   VSS sg13_lv_nmos w=0.15u l=10u   ng=1 m=1 ; weak so it barely shifts the mirror

* enable
XMEP ENB    EN   VDD  VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ; logic inverter, minimum
XMEN ENB    EN   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1 ; minimum
XMOF VN     ENB  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ; holds the core off
XMGE VG     EN   VDD  VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1 ; parks VG at VDD against the amplifier
XMSX SX     ENB  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ; keeps XMSG off
XMNO VNO    ENB  VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ; sinks off

* reference branches
* The amplifier holds NA at NB, so each branch carries VBE/RA + dVBE/R0, a
* bandgap voltage over rppd of R1's width. VREF is that voltage on R3 and
* gives the bench its probe.
XMPA NA     VG   VDD  VDD sg13_lv_pmos w=4u    l=2u    ng=1 m=1 ; weak inversion, saturated 0.3 V under VDD
XMPB NB     VG   VDD  VDD sg13_lv_pmos w=4u    l=2u    ng=1 m=1 ; as XMPA
XMPR VREF   VG   VDD  VDD sg13_lv_pmos w=4u    l=2u    ng=1 m=1 ; as XMPA
XQ1  VSS    VSS  NA   pnpMPA m=4                                ; 8 um2, lowers VBE at -40 C
XQ2  VSS    VSS  NQ   pnpMPA m=32                               ; N = 8
XR0  NB     NQ   VSS  rppd w=1u l=109u b=0 m=1                  ; 2 uA of dVBE/R0 at tt
XRA  NA     VSS  VSS  rppd w=1u l=970u b=0 m=1                  ; 8.9 R0 cancels the slope of VBE
XRB  NB     VSS  VSS  rppd w=1u l=970u b=0 m=1                  ; as XRA
XR3  VREF   VSS  VSS  rppd w=1u l=566u b=0 m=1                  ; 0.70 V, midway in the VBE range

* amplifier
* An NMOS pair takes NA and NB at VBE directly, and its PMOS load runs at a
* branch's density, so DL sits at VG and the offset stays near 2 mV.
XMIT TAIL   VN   VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMN1, 9 uA
XMIB DL     NB   TAIL VSS sg13_lv_nmos w=4u    l=1u    ng=1 m=1 ; NB on the diode side is the + input
XMIA VG     NA   TAIL VSS sg13_lv_nmos w=4u    l=1u    ng=1 m=1 ; as XMIB
XMLD DL     DL   VDD  VDD sg13_lv_pmos w=4u    l=2u    ng=1 m=1 ; as XMPA
XMLO VG     DL   VDD  VDD sg13_lv_pmos w=4u    l=2u    ng=1 m=1 ; as XMPA

* reference start-up
* Until the sinks' gate VNO rises, XMSP holds SX high from the core's current
* and XMSG pulls VG down, which starts the branches.
XMSP SX     VP   VDD  VDD sg13_lv_pmos w=1u    l=4u    ng=1 m=1 ; under 1 uA
XMSN SX     VNO  VSS  VSS sg13_lv_nmos w=1u    l=1u    ng=1 m=1 ; 10 uA at VNO, overrides XMSP
XMSG VG     SX   VSS  VSS sg13_lv_nmos w=1u    l=0.5u  ng=1 m=1 ; outpulls the amplifier at start

* output sinks
XMPF VNO    VG   VDD  VDD sg13_lv_pmos w=4u    l=2u    ng=1 m=4 ; four branches, 20 uA
XMND VNO    VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; sized as the earlier sinks
XMO1 I_CP   VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO2 I_VCO  VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO3 I_DIV1 VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO4 I_DIV2 VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO5 I_DIV3 VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO6 I_C2C  VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO7 I_BUF  VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND
XMO8 I_CMP  VNO  VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1 ; copies XMND

CWVN   VN   VSS 2f ; wire
CWVP   VP   VSS 2f ; wire
CWNS   NS   VSS 2f ; wire
CWENB  ENB  VSS 2f ; wire
CWVG   VG   VSS 2f ; wire
CWNA   NA   VSS 2f ; wire
CWNB   NB   VSS 2f ; wire
CWNQ   NQ   VSS 2f ; wire
CWVREF VREF VSS 2f ; wire
CWTAIL TAIL VSS 2f ; wire
CWDL   DL   VSS 2f ; wire
CWSX   SX   VSS 2f ; wire
CWVNO  VNO  VSS 2f ; wire
.ends bias
