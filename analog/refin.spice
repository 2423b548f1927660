* ----------------------------------------------------------------------------
* refin.spice  REF input stage matched to the FB driver
* ----------------------------------------------------------------------------
.subckt refin VDD VSS IN OUT

* input inverter
* The REF port sees one small gate whatever drives it, and mid falls through
* about the pull-down of tspc_div4's Q2, so both last stages get alike inputs.
XMIP  mid  IN   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMIN  mid  IN   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* output driver
XMOP  OUT  mid  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 ; equal to tspc_div4's FB driver
XMON  OUT  mid  VSS  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1

* wiring
CWmid mid VSS 2f ; wire
.ends refin
