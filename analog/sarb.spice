* ----------------------------------------------------------------------------
* sarb.spice  StrongARM arbiter on the UP and DN edges
* ----------------------------------------------------------------------------
.subckt sarb VDD VSS CLK UP DN ARB

* input pair
* No tail switch is used. The pair's sources sit at VSS in both CLK phases, so
* UP and DN present the same load on armed and unarmed cycles.
XMIU  pu   UP   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 m=1 ; under 5 fF on UP
XMID  pd   DN   VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1 m=1

* regenerative pair
XMNU  su   sd   pu   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 m=1 ; splits the outputs within a 120 ps pulse at ss
XMND  sd   su   pd   VSS sg13_lv_nmos w=2u   l=0.13u ng=1 m=1
XMXU  su   sd   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ; holds the losing output high
XMXD  sd   su   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1

* precharge while CLK is low
* Only the outputs are precharged. pu and pd come up to one Vt below VDD through
* the regenerative pair, so the pair conducts as soon as an input rises. UP and
* DN also rise while CLK is low, and these devices must then hold both outputs
* above the latch threshold.
XMRU  su   CLK  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 ; holds su above 0.8 V on unarmed edges
XMRD  sd   CLK  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1

* set-reset latch
* The winning output floats near 0.45 V at ss once UP and DN fall, so the
* NAND inputs are ratioed for a high threshold. The su and sd devices sit at
* the bottom of the stacks to keep their load independent of the held state.
XMLP1 ARB  su   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 ; strong against 0.3 um pull-downs
XMLP2 ARB  arbb VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMLN1 ARB  arbb lx1  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLN2 lx1  su   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLP3 arbb sd   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMLP4 arbb ARB  VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMLN3 arbb ARB  lx2  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMLN4 lx2  sd   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* wires
CWpu   pu   VSS 2f ; wire
CWpd   pd   VSS 2f ; wire
CWsu   su   VSS 2f ; wire
CWsd   sd   VSS 2f ; wire
CWarbb arbb VSS 2f ; wire
CWlx1  lx1  VSS 2f ; wire
CWlx2  lx2  VSS 2f ; wire
.ends sarb
