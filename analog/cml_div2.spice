* ----------------------------------------------------------------------------
* cml_div2.spice  CML divide-by-two fed from the tank
* ----------------------------------------------------------------------------
.subckt cml_div2 VDD VSS I_DIV INP INN OUTP OUTN k=1

* bias mirror and clock bias
* The clock bias comes from a switch replica stacked on the tail's diode, so
* the tail keeps its drain voltage at any bias current. The replica runs at a
* tenth of the switches' current density, which holds the tail about 0.1 V
* below the diode and leaves XMBM its headroom at 1.14 V and -40 C.
XMBP  I_DIV I_DIV VDD VDD  sg13_lv_pmos w=4u         l=0.5u  ng=1 m=1
XMBM  CKB   I_DIV VDD VDD  sg13_lv_pmos w=4u         l=0.5u  ng=1 m=1
XMBR  CKB   CKB   NB  VSS  sg13_lv_nmos w=5u         l=0.13u ng=1 m=1
XMBN  NB    NB    VSS VSS  sg13_lv_nmos w=4u         l=0.5u  ng=1 m=1
XMT   TAIL  NB    VSS VSS  sg13_lv_nmos w=4u         l=0.5u  ng=1 m={28*k} ; 28 x the reference

* input coupling
* The tank's common mode sits near one Vgs, too low for the clock gates.
XCP   INP   CKP   cap_cmim w=9u l=9u m=1
XCN   INN   CKN   cap_cmim w=9u l=9u m=1
XRBP  CKP   CKB   VSS rppd w=0.5u l=20u b=0 m=1 ; high-pass corner near 200 MHz
XRBN  CKN   CKB   VSS rppd w=0.5u l=20u b=0 m=1

* clock switches on the shared tail
* Both latches hang on one tail through four switches, so each latch always carries half the tail current
* and one mirror device serves the stage.
XMCM  SM    CKP   TAIL VSS sg13_lv_nmos w={3.5u*k}   l=0.13u ng=1 m=1
XMHM  HM    CKN   TAIL VSS sg13_lv_nmos w={3.5u*k}   l=0.13u ng=1 m=1
XMCS  SS    CKN   TAIL VSS sg13_lv_nmos w={3.5u*k}   l=0.13u ng=1 m=1
XMHS  HS    CKP   TAIL VSS sg13_lv_nmos w={3.5u*k}   l=0.13u ng=1 m=1

* master latch
XMMP  MN    OUTP  SM   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XMMN  MP    OUTN  SM   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XMMX  MP    MN    HM   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XMMY  MN    MP    HM   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XRMP  VDD   MP    VSS rppd w={1.75u*k} l=12u b=0 m=1 ; about 0.5 V swing at 20 uA
XRMN  VDD   MN    VSS rppd w={1.75u*k} l=12u b=0 m=1

* slave latch
XMSP  OUTP  MP    SS   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XMSN  OUTN  MN    SS   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XMSX  OUTN  OUTP  HS   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XMSY  OUTP  OUTN  HS   VSS sg13_lv_nmos w={5u*k}     l=0.13u ng=1 m=1
XRSP  VDD   OUTP  VSS rppd w={1.75u*k} l=12u b=0 m=1
XRSN  VDD   OUTN  VSS rppd w={1.75u*k} l=12u b=0 m=1

* wiring
CWNB   NB   VSS 2f ; wire
CWCKB  CKB  VSS 2f ; wire
CWTAIL TAIL VSS 2f ; wire
CWCKP  CKP  VSS 2f ; wire
CWCKN  CKN  VSS 2f ; wire
CWSM   SM   VSS 2f ; wire
CWHM   HM   VSS 2f ; wire
CWSS   SS   VSS 2f ; wire
CWHS   HS   VSS 2f ; wire
CWMP   MP   VSS 2f ; wire
CWMN   MN   VSS 2f ; wire
.ends cml_div2
