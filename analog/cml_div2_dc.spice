* ----------------------------------------------------------------------------
* cml_div2_dc.spice  DC-coupled CML master-slave divide-by-two
* ----------------------------------------------------------------------------
.subckt cml_div2_dc VDD VSS I_DIV INP INN OUTP OUTN k=1

* bias mirror
XMBP  I_DIV I_DIV VDD VDD  sg13_lv_pmos w=4u       l=0.5u ng=1 m=1
XMBM  NB    I_DIV VDD VDD  sg13_lv_pmos w=4u       l=0.5u ng=1 m=1
XMBN  NB    NB    VSS VSS  sg13_lv_nmos w=4u       l=0.5u ng=1 m=1
XMT   TAIL  NB    VSS VSS  sg13_lv_nmos w=4u       l=0.5u ng=1 m={16*k}

* clock switches on the shared tail
* The clock comes straight from the stage before, whose outputs sit at the
* same level as this stage's own.
XMCM  SM    INP   TAIL VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMHM  HM    INN   TAIL VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMCS  SS    INN   TAIL VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMHS  HS    INP   TAIL VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1

* master latch
XMMP  MN    OUTP  SM   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMMN  MP    OUTN  SM   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMMX  MP    MN    HM   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMMY  MN    MP    HM   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XRMP  VDD   MP    VSS rppd w={1u*k} l=12u b=0 m=1 ; about 0.5 V swing at 20 uA
XRMN  VDD   MN    VSS rppd w={1u*k} l=12u b=0 m=1

* slave latch
XMSP  OUTP  MP    SS   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMSN  OUTN  MN    SS   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMSX  OUTN  OUTP  HS   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XMSY  OUTP  OUTN  HS   VSS sg13_lv_nmos w={5u*k}   l=0.13u ng=1 m=1
XRSP  VDD   OUTP  VSS rppd w={1u*k} l=12u b=0 m=1
XRSN  VDD   OUTN  VSS rppd w={1u*k} l=12u b=0 m=1

* wiring
CWNB   NB   VSS 2f ; wire
CWTAIL TAIL VSS 2f ; wire
CWSM   SM   VSS 2f ; wire
CWHM   HM   VSS 2f ; wire
CWSS   SS   VSS 2f ; wire
CWHS   HS   VSS 2f ; wire
CWMP   MP   VSS 2f ; wire
CWMN   MN   VSS 2f ; wire
.ends cml_div2_dc
