* ----------------------------------------------------------------------------
* cml2cmos.spice  CML to full-swing CMOS converter
* ----------------------------------------------------------------------------
.subckt cml2cmos VDD VSS I_C2C INP INN OUT

* bias mirror
XMBP  I_C2C I_C2C VDD VDD  sg13_lv_pmos w=4u   l=0.5u  ng=1 m=1
XMBM  NB    I_C2C VDD VDD  sg13_lv_pmos w=4u   l=0.5u  ng=1 m=1
XMBN  NB    NB    VSS VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1 m=1
XMT   TAIL  NB    VSS VSS  sg13_lv_nmos w=2u   l=0.5u  ng=1 m=8 ; 160 uA

* input pair with mirror load
XMIP  DN    INP   TAIL VSS sg13_lv_nmos w=4u   l=0.13u ng=1 m=1
XMIN  AMP   INN   TAIL VSS sg13_lv_nmos w=4u   l=0.13u ng=1 m=1
XMLD  DN    DN    VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
XMLO  AMP   DN    VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=1 m=1 ; uses both input sides to keep the duty near 50 %

* output inverter
XMOP  OUT   AMP   VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMON  OUT   AMP   VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1

* wiring
CWNB   NB   VSS 2f ; wire
CWTAIL TAIL VSS 2f ; wire
CWDN   DN   VSS 2f ; wire
CWAMP  AMP  VSS 2f ; wire
.ends cml2cmos
