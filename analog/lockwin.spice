* ----------------------------------------------------------------------------
* lockwin.spice  Lock window and reference-loss detector
* ----------------------------------------------------------------------------
.subckt lockwin VDD VSS REF FB UP DN INWIN REFOK

* --------------------------------------------------------------- phase window
* pulse OR, stacks crossed so UP and DN see equal load
XMOP1 otop UP   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMOP2 pulb DN   otop VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMOP3 otip DN   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMOP4 pulb UP   otip VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMON1 pulb UP   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMON2 pulb DN   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMPIP puls pulb VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMPIN puls pulb VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* reset overlap
XMBP1 btop upb  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMBP2 both dnb  btop VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMBN1 both upb  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMBN2 both dnb  VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* window delay
* The ramp charges only while exactly one of UP and DN is high and holds through the PFD reset
* overlap. T_D and its corner spread therefore drop out of the window, and the master samples a
* settled level when the pulse ends.
XMRP  rsrc pulb VDD  VDD sg13_lv_pmos w=6u   l=0.13u ng=1 m=1   ; wide, so the resistor and not the switches sets the window
XMRB  rtop both rsrc VDD sg13_lv_pmos w=6u   l=0.13u ng=1 m=1
XRWIN rtop ramp VSS rppd w=0.5u l=10.5u b=0 m=1   ; window edge near 0.48 ns at tt
XMRN  ramp pulb VSS  VSS sg13_lv_nmos w=0.3u l=0.5u  ng=1 m=1
XCWIN ramp VSS cap_cmim w=7u l=7u m=1
XMTP  short ramp VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMTN  short ramp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* master, open during the pulse
XMMN  short puls mast VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMMP  short pulb mast VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMHP  hold mast VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMHN  hold mast VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* slave, open between pulses
XMSN  hold pulb slv  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMSP  hold puls slv  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMIP  INWIN slv VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMIN  INWIN slv VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMKP  slv INWIN VDD  VDD sg13_lv_pmos w=0.3u l=1u    ng=1 m=1   ; weak keeper, REF or FB may stop
XMKN  slv INWIN VSS  VSS sg13_lv_nmos w=0.3u l=1u    ng=1 m=1

* ------------------------------------------------------------ reference loss
* Every FB edge moves about a quarter of the step capacitor's charge onto the count node, and every UP
* pulse clears it, so the third FB edge without a REF edge crosses the inverter threshold.
XMFP  fbb  FB   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMFN  fbb  FB   VSS  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMCP  step FB   VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMXP  count fbb step VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XCSTP step VSS cap_cmim w=7u l=7u m=1
XCCNT count VSS cap_cmim w=7u l=17u m=1

* count clear
* REF is left unconnected because every REF edge reaches this cell as an UP pulse. UP is buffered
* so the wide clear device loads the PFD by one small gate. DN gets the same gate, and both buffers
* feed the reset overlap gate.
* The clear inverter is skewed high because with FB leading UP is only the PFD reset pulse, which
* peaks near 1 V at 125 C on ff devices and must still lift clear. Its NMOS is long as well as
* narrow, because upb also drives the reset overlap gate and its load sets the window.
XMUP  upb  UP   VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMUN  upb  UP   VSS  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMDP  dnb  DN   VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMDN  dnb  DN   VSS  VSS sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1
XMVP  clear upb VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=1 m=1
XMVN  clear upb VSS  VSS sg13_lv_nmos w=0.5u l=0.52u ng=1 m=1   ; weak against XMVP, long to keep upb's load
XMCLR count clear VSS VSS sg13_lv_nmos w=8u  l=0.13u ng=1 m=1

* output
XMQP  REFOK count VDD VDD sg13_lv_pmos w=2u  l=0.13u ng=1 m=1
XMQN  REFOK count VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------ wires
CWotop  otop  VSS 2f ; wire
CWotip  otip  VSS 2f ; wire
CWpulb  pulb  VSS 2f ; wire
CWpuls  puls  VSS 2f ; wire
CWrsrc  rsrc  VSS 2f ; wire
CWrtop  rtop  VSS 2f ; wire
CWbtop  btop  VSS 2f ; wire
CWboth  both  VSS 2f ; wire
CWramp  ramp  VSS 2f ; wire
CWshort short VSS 2f ; wire
CWmast  mast  VSS 2f ; wire
CWhold  hold  VSS 2f ; wire
CWslv   slv   VSS 2f ; wire
CWfbb   fbb   VSS 2f ; wire
CWstep  step  VSS 2f ; wire
CWcount count VSS 2f ; wire
CWupb   upb   VSS 2f ; wire
CWdnb   dnb   VSS 2f ; wire
CWclear clear VSS 2f ; wire
.ends lockwin
