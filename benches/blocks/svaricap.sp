* svaricap.sp  Kit accumulation varactor in a running tank
.include header.spice
.include cells.spice
.option method=trap

* ============================================================================
* Supplies and bias
* ============================================================================
VDD    vdd    0  {vdd}
VCTRL  vctrl  0  0.55
VEN    en     0  {vdd}
VLOAD  load   0  0.6
XBIAS  vdd 0 en load ivco load load load load load load bias

* ============================================================================
* Tank with the svaricap in place of the inversion-mode groups
* ============================================================================
XMBIAS  ivco  ivco  vdd  vdd  sg13_lv_pmos  w=2u   l=0.3u   ng=1  m=1
XMTAIL  ct    ivco  vdd  vdd  sg13_lv_pmos  w=2u   l=0.3u   ng=1  m=145
XMP     tp    tn    0    0    sg13_lv_nmos  w=56u  l=0.13u  ng=28 m=1
XMN     tn    tp    0    0    sg13_lv_nmos  w=56u  l=0.13u  ng=28 m=1
XCFIX   tp    tn    cap_cmim  w=21u  l=21u  m=1
XVAR    tp    vctrl tn  0  sg13_hv_svaricap  w=9.74u  l=0.8u  Nx=10
XL      tp    tn    ct  0  coil

.ic v(tp)=0.75 v(tn)=0.65

.end
