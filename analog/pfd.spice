* ----------------------------------------------------------------------------
* pfd.spice  Transmission-gate phase-frequency detector
* ----------------------------------------------------------------------------
.subckt pfd VDD VSS EN REF FB UP UPB DN DNB

* ---------------------------------------------------------------- REF flip-flop
* clock inverter
XMRCP refb REF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRCN refb REF VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* master, D tied high
XMRAP rarm REF rfeed VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; input gate without its NMOS half, which cannot pass VDD
XMRAQ rfeed RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; opens the feed during reset, so EN low draws no current
XMRAR rarm RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* A NAND on RSTB instead of an inverter lets the master release the slave without a fight.
XMRHP rhold rarm VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRHQ rhold RSTB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMRHN rhold rarm rhmid VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMRHM rhmid RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* slave gate and reset
XMRSN rhold REF rslv VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1   ; sets the clock to output edge
XMRSP rhold refb rslv VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMRSR rslv RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1   ; resets the slave while the clock is low

* UP and UPB outputs
XMRGN rslv VDD rpass VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1   ; matches the inverter on the UPB side
XMRGP rslv VSS rpass VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRUP UP rpass VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMRUN UP rpass VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* UPB drives the pump's UP switch and DN its DN switch. The strong pull-down on rup
* makes UPB rise ahead of UP at reset, so the UP current cannot outlast DN.
XMRIP rup rslv VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMRIN rup rslv VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1   ; rup also drives the reset gate
XMRBP UPB rup VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMRBN UPB rup VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* ----------------------------------------------------------------- FB flip-flop
* clock inverter
XMFCP fbb FB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMFCN fbb FB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* master, D tied high
XMFAP farm FB ffeed VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; input gate without its NMOS half, which cannot pass VDD
XMFAQ ffeed RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; opens the feed during reset, so EN low draws no current
XMFAR farm RST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* A NAND on RSTB instead of an inverter lets the master release the slave without a fight.
XMFHP fhold farm VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMFHQ fhold RSTB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMFHN fhold farm fhmid VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMFHM fhmid RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* slave gate and reset
XMFSN fhold FB fslv VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1   ; sets the clock to output edge
XMFSP fhold fbb fslv VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMFSR fslv RSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1   ; resets the slave while the clock is low

* DN and DNB outputs
XMFGN fslv VDD fpass VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1   ; matches the inverter on the DNB side
XMFGP fslv VSS fpass VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMFUP DN fpass VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMFUN DN fpass VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMFIP fdn fslv VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 m=1
XMFIN fdn fslv VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1   ; fdn also drives the reset gate
XMFBP DNB fdn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMFBN DNB fdn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------- reset
* coincidence, EN low forces reset
XMENI enb  EN   VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMENJ enb  EN   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMANP both rup  amid VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMAMP both fdn  amid VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMAEP amid enb  VDD  VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
XMANA both rup  bmid VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMANB bmid fdn  VSS  VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMAEN both enb  VSS  VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1

* reset delay
* The poly resistor into the gate load of RSTB sets part of T_D. It spreads less over corners than
* gate delay, so it narrows the spread of T_D between the fast and slow corners.
XRDLY both RSTB VSS rppd w=0.5u l=0.75u b=0 m=1   ; T_D 200 ps at slow

* master reset
XMMRP RST RSTB VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMMRN RST RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* ------------------------------------------------------------------------ wires
CWrefb  refb  VSS 2f ; wire
CWrarm  rarm  VSS 2f ; wire
CWrfeed rfeed VSS 2f ; wire
CWrhold rhold VSS 2f ; wire
CWrhmid rhmid VSS 2f ; wire
CWrslv  rslv  VSS 2f ; wire
CWrpass rpass VSS 2f ; wire
CWrup   rup   VSS 2f ; wire
CWfbb   fbb   VSS 2f ; wire
CWfarm  farm  VSS 2f ; wire
CWffeed ffeed VSS 2f ; wire
CWfhold fhold VSS 2f ; wire
CWfhmid fhmid VSS 2f ; wire
CWfslv  fslv  VSS 2f ; wire
CWfpass fpass VSS 2f ; wire
CWfdn   fdn   VSS 2f ; wire
CWenb   enb   VSS 2f ; wire
CWamid  amid  VSS 2f ; wire
CWbmid  bmid  VSS 2f ; wire
CWboth  both  VSS 2f ; wire
CWRSTB  RSTB  VSS 2f ; wire
CWRST   RST   VSS 2f ; wire
.ends pfd
