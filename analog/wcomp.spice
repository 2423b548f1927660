* ----------------------------------------------------------------------------
* wcomp.spice  Window comparator on VCTRL at 250 and 850 mV
* ----------------------------------------------------------------------------
.subckt wcomp VDD VSS EN I_CMP VCTRL WHI WLO

* bias input
XMSW PB    EN    I_CMP VSS sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ; opens I_CMP when EN is low
XMPB PB    PB    VDD   VDD sg13_lv_pmos w=1u    l=0.5u  ng=1 m=4 ; 5 uA a unit

* reference
* The references hang on the threshold of XMNR scaled by the rppd divider, so
* they do not follow VDD. At the three corners the process and temperature
* shifts of that threshold nearly cancel. At ss cold and ff hot they do not,
* and the inverter thresholds behind each pair take up most of the rest.
XMPR VTOP  PB    VDD   VDD sg13_lv_pmos w=1u    l=0.5u  ng=1 m=4
XMNR VTOP  VBN   VSS   VSS sg13_lv_nmos w=1u    l=1u    ng=1 m=6 ; low density, near weak inversion
XR1  VTOP  VBN   VSS rppd w=0.5u l=194u  b=0 m=1
XR2  VBN   VLO   VSS rppd w=0.5u l=22.8u b=0 m=1
XR3  VLO   VSS   VSS rppd w=0.5u l=99.2u b=0 m=1

* high comparator
XM1H VDD   VCTRL SH    VSS sg13_lv_nmos w=4u    l=1u    ng=1 m=1 ; drain on VDD against kickback
XM2H XH    VTOP  SH    VSS sg13_lv_nmos w=4u    l=1u    ng=1 m=1
XMTH SH    VBN   VSS   VSS sg13_lv_nmos w=1.25u l=1u    ng=1 m=4 ; ratio to XMLH trims the trip over corners
XMLH XH    PB    VDD   VDD sg13_lv_pmos w=1u    l=0.5u  ng=1 m=1
XMHH XH    VBN   WHI   VSS sg13_lv_nmos w=1u    l=6u    ng=1 m=1 ; hysteresis, about 10 mV

* high output
XMAP XB    XH    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMAE XB    EN    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMAN XB    XH    NA    VSS sg13_lv_nmos w=0.5u  l=0.26u ng=1 m=1 ; long, centers the trip at ss cold
XMAS NA    EN    VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1
XMOP WHI   XB    VDD   VDD sg13_lv_pmos w=1u    l=0.13u ng=1 m=1
XMON WHI   XB    VSS   VSS sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1

* low comparator
XM1L VSS   VCTRL SL    VDD sg13_lv_pmos w=4u    l=1u    ng=1 m=1 ; drain on VSS against kickback
XM2L XL    VLO   SL    VDD sg13_lv_pmos w=4u    l=1u    ng=1 m=1
XMTL SL    PB    VDD   VDD sg13_lv_pmos w=1u    l=0.5u  ng=1 m=2
XMLL XL    VBN   VSS   VSS sg13_lv_nmos w=1u    l=1u    ng=1 m=2
XMHS XL    WLO   NH    VSS sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1
XMHL NH    VBN   VSS   VSS sg13_lv_nmos w=1u    l=10u   ng=1 m=1 ; hysteresis, about 10 mV

* low output
* XMQP takes its supply from EN, so WLO sits at 0 with EN low and XL needs no
* pull-up. EN must come from a logic driver, which then carries the switching
* current of this inverter.
XMQP WLO   XL    EN    VDD sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ; low threshold, XL only rises to about SL
XMQN WLO   XL    VSS   VSS sg13_lv_nmos w=4u    l=0.13u ng=1 m=1 ; holds the release below 275 mV at ff hot

CWPB   PB   VSS 2f ; wire
CWVTOP VTOP VSS 2f ; wire
CWVBN  VBN  VSS 2f ; wire
CWVLO  VLO  VSS 2f ; wire
CWSH   SH   VSS 2f ; wire
CWXH   XH   VSS 2f ; wire
CWXB   XB   VSS 2f ; wire
CWSL   SL   VSS 2f ; wire
CWXL   XL   VSS 2f ; wire
CWNA   NA   VSS 2f ; wire
CWNH   NH   VSS 2f ; wire
.ends wcomp
