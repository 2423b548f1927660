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
XMRAQ rfeed RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; opens the feed during reset, so EN low draws no current here
XMRAR rarm RST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1   ; master cleared before the slave releases RSTB
* A NAND on RSTB instead of an inverter lets the master release the slave without a fight.
XMRHP rhold rarm VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRHQ rhold RSTB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMRHN rhold rarm rhmid VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMRHM rhmid RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* slave gate and reset
XMRSN rhold REF rslv VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1   ; sets the clock to output edge
XMRSP rhold refb rslv VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMRSR rslv RSTB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1  ; resets the slave early on the slow RSTB edge

* UP and UPB outputs
XMRGN rslv VDD rpass VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1   ; matches the inverter on the UPB side
XMRGP rslv VSS rpass VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMRUP UP rpass VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMRUN UP rpass VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
* UPB drives the pump's UP switch and DN its DN switch.
XMRIP rup rslv VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1   ; fast rise into the reset gate shortens T_D at slow
XMRIN rup rslv VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1   ; rup also drives the reset gate
XMRBP UPB rup VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMRBN UPB rup VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* ----------------------------------------------------------------- FB flip-flop
* clock inverter
XMFCP fbb FB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMFCN fbb FB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* master, D tied high
XMFAP farm FB ffeed VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; input gate without its NMOS half, which cannot pass VDD
XMFAQ ffeed RST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1   ; opens the feed during reset, so EN low draws no current here
XMFAR farm RST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1   ; master cleared before the slave releases RSTB
* A NAND on RSTB instead of an inverter lets the master release the slave without a fight.
XMFHP fhold farm VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMFHQ fhold RSTB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMFHN fhold farm fhmid VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMFHM fhmid RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* slave gate and reset
XMFSN fhold FB fslv VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1   ; sets the clock to output edge
XMFSP fhold fbb fslv VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMFSR fslv RSTB VDD VDD sg13_lv_pmos w=16u l=0.13u ng=1 m=1  ; resets the slave early on the slow RSTB edge

* DN and DNB outputs
XMFGN fslv VDD fpass VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1   ; matches the inverter on the DNB side
XMFGP fslv VSS fpass VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMFUP DN fpass VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMFUN DN fpass VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMFIP fdn fslv VDD VDD sg13_lv_pmos w=10u l=0.13u ng=1 m=1   ; fast rise into the reset gate shortens T_D at slow
XMFIN fdn fslv VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1   ; fdn also drives the reset gate
XMFBP DNB fdn VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMFBN DNB fdn VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------- reset
* coincidence, EN low forces reset
XMENI enb  EN   VDD  VDD sg13_lv_pmos w=0.5u  l=0.13u ng=1 m=1
XMENJ enb  EN   VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMANP RSTB rup  amid VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMAMP RSTB fdn  amid VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMAEP amid enb  VDD  VDD sg13_lv_pmos w=1.5u  l=0.13u ng=1 m=1
XMANA RSTB rup  bmid VSS sg13_lv_nmos w=12u   l=0.13u ng=1 m=1   ; drain charge takes the first step off RSTB
XMANB bmid fdn  smid VSS sg13_lv_nmos w=12u   l=0.13u ng=1 m=1
XMAEN RSTB enb  VSS  VSS sg13_lv_nmos w=3u    l=0.13u ng=1 m=1

* reset delay
* T_D is set by the starved sink discharging the gate load of RSTB. Its current
* comes from a beta multiplier, whose current rises with temperature while gate
* delay also rises, so the two spreads partly cancel at the slow and fast corners.
* They add at slow and cold, and at fast and hot.
XMST  smid VN   VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=10   ; 10 units of the reference, T_D 145 to 180 ps

* delay reference
* The reference runs whenever VDD is up, because its start from EN took longer
* than the first REF cycles.
XMN1  VN   VN   VSS  VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=1    ; long channel for matching with XMST
XMN2  VP   VN   NS   VSS sg13_lv_nmos w=4u    l=2u    ng=1 m=4
XMP3  VP   VP   VDD  VDD sg13_lv_pmos w=4u    l=1u    ng=1 m=2
XMP4  VN   VP   VDD  VDD sg13_lv_pmos w=4u    l=1u    ng=1 m=2
XR1   NS   VSS  VSS  rppd w=1u l=26u b=0 m=1                       ; about 18 uA at tt
XMSU  VP   VDD  VN   VSS sg13_lv_nmos w=0.15u l=10u   ng=1 m=1    ; start-up, a weak leak into VN

* master reset
XMMRP RST  RSTB VDD  VDD sg13_lv_pmos w=4u    l=0.13u ng=1 m=1    ; trips high, so RST rises early on the slow RSTB edge
XMMRN RST  RSTB VSS  VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1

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
CWsmid  smid  VSS 2f ; wire
CWVN    VN    VSS 2f ; wire
CWVP    VP    VSS 2f ; wire
CWNS    NS    VSS 2f ; wire
CWRSTB  RSTB  VSS 2f ; wire
CWRST   RST   VSS 2f ; wire
.ends pfd
