* vco.sp  Oscillator tuning over bands and VCTRL
.include header.spice
.include cells.spice
.include solver.spice

* ============================================================================
* Supplies and stimulus
* ============================================================================
VDDV  vddv  0  {vdd}
VDDB  vddb  0  {vdd}
VDDI  vddi  0  {vdd}
VEN   en    0  {vdd}
VHI   hi    0  {vdd}

* VCTRL holds each of 7 points for 8 ns after a 20 ns start-up.
VCS  vcs  0  pwl(0 0.25  20n 0.25  20.2n 0.35  28n 0.35  28.2n 0.45  36n 0.45  36.2n 0.55
+                44n 0.55  44.2n 0.65  52n 0.65  52.2n 0.75  60n 0.75  60.2n 0.85)

* ============================================================================
* Oscillator with its loads
* ============================================================================
.subckt tank_load vddv vddb vddi en vcs b0 b1 b2 tp tn op on rvc=5k
* Each copy has a bias cell of its own. The bias cell and the divider stage take
* their own supply, so vddv and vddb carry the oscillator and the buffer alone.
* The outputs that the copy does not use sink into 0.6 V, about where their own
* loads hold them.
VLOAD load  0  0.6
XBIAS vddi  0  en  load ivcob idiv1b load load load ibufb load  bias
VMV   ivco  ivcob  0
VMB   ibuf  ibufb  0
VMD   idiv1 idiv1b 0
RVC   vcs   vc  {rvc}
XVCO  vddv  0  en  ivco  vc  b0  b1  b2  tp  tn  ct  vco
XL    tp    tn  ct  0  coil

* divider stage 1 and the wires to it and to the buffer
XDIV1 vddi  0  idiv1  tp  tn  d1p  d1n  cml_div2  k=2
CTP  tp  0  40f
CTN  tn  0  40f
CD1P d1p 0  5f
CD1N d1n 0  5f

* buffer, wires and ADC sampling load
XBUF  vddb  0  en  ibuf  tp  tn  op  on  outbuf
COP   op  0   50f
CON   on  0   50f
RAP   op  ap  20
RAN   on  an  20
CAP   ap  0   250f
CAN   an  0   250f
.ends tank_load

* ============================================================================
* One oscillator a band
* ============================================================================
VI0  vcs  vs0  0
VI1  vcs  vs1  0
VI2  vcs  vs2  0
VI3  vcs  vs3  0
VI4  vcs  vs4  0
VI5  vcs  vs5  0
VI6  vcs  vs6  0
VI7  vcs  vs7  0
X0  vddv  vddb  vddi  en  vs0  0   0   0   tp0  tn0  op0  on0  tank_load
X1  vddv  vddb  vddi  en  vs1  hi  0   0   tp1  tn1  op1  on1  tank_load
X2  vddv  vddb  vddi  en  vs2  0   hi  0   tp2  tn2  op2  on2  tank_load
X3  vddv  vddb  vddi  en  vs3  hi  hi  0   tp3  tn3  op3  on3  tank_load
X4  vddv  vddb  vddi  en  vs4  0   0   hi  tp4  tn4  op4  on4  tank_load
X5  vddv  vddb  vddi  en  vs5  hi  0   hi  tp5  tn5  op5  on5  tank_load
X6  vddv  vddb  vddi  en  vs6  0   hi  hi  tp6  tn6  op6  on6  tank_load
X7  vddv  vddb  vddi  en  vs7  hi  hi  hi  tp7  tn7  op7  on7  tank_load

* ============================================================================
* VCTRL leakage, band 4
* ============================================================================
* VCTRL is held directly by a source, so its current is the pin current.
VL0  vl0  0  0.25
VL1  vl1  0  0.55
VL2  vl2  0  0.85
XL0  vddv  vddb  vddi  en  vl0  0  0  hi  tpl0  tnl0  opl0  onl0  tank_load  rvc=1
XL1  vddv  vddb  vddi  en  vl1  0  0  hi  tpl1  tnl1  opl1  onl1  tank_load  rvc=1
XL2  vddv  vddb  vddi  en  vl2  0  0  hi  tpl2  tnl2  opl2  onl2  tank_load  rvc=1

* coil alone for its Q
IQ  0  qp  dc 0  ac 1
XQ  qp  0  qct  0  coil

* start-up imbalance
.ic v(tp0)=0.7 v(tn0)=0.6 v(tp1)=0.7 v(tn1)=0.6 v(tp2)=0.7 v(tn2)=0.6 v(tp3)=0.7 v(tn3)=0.6
.ic v(tp4)=0.7 v(tn4)=0.6 v(tp5)=0.7 v(tn5)=0.6 v(tp6)=0.7 v(tn6)=0.6 v(tp7)=0.7 v(tn7)=0.6
.ic v(tpl0)=0.7 v(tnl0)=0.6 v(tpl1)=0.7 v(tnl1)=0.6 v(tpl2)=0.7 v(tnl2)=0.6

* The .ic holds both tank nodes, so the divider's AC-coupled clock gates can
* leave the first operating-point matrix singular. A nodeset at the clock bias
* avoids it.
.nodeset v(x0.xdiv1.ckp)=0.775 v(x0.xdiv1.ckn)=0.775 v(x1.xdiv1.ckp)=0.775 v(x1.xdiv1.ckn)=0.775
.nodeset v(x2.xdiv1.ckp)=0.775 v(x2.xdiv1.ckn)=0.775 v(x3.xdiv1.ckp)=0.775 v(x3.xdiv1.ckn)=0.775
.nodeset v(x4.xdiv1.ckp)=0.775 v(x4.xdiv1.ckn)=0.775 v(x5.xdiv1.ckp)=0.775 v(x5.xdiv1.ckn)=0.775
.nodeset v(x6.xdiv1.ckp)=0.775 v(x6.xdiv1.ckn)=0.775 v(x7.xdiv1.ckp)=0.775 v(x7.xdiv1.ckn)=0.775
.nodeset v(xl0.xdiv1.ckp)=0.775 v(xl0.xdiv1.ckn)=0.775 v(xl1.xdiv1.ckp)=0.775 v(xl1.xdiv1.ckn)=0.775
.nodeset v(xl2.xdiv1.ckp)=0.775 v(xl2.xdiv1.ckn)=0.775

.control
tran $&tank_step 68n 0 $&tank_step

* supply currents, eleven oscillators
meas tran ivddv avg i(vddv) from=64n to=68n
meas tran ivddb avg i(vddb) from=64n to=68n
let ivco_ma = -ivddv/11*1e3
let ibuf_ma = -ivddb/11*1e3
echo "ivco_ma = $&ivco_ma"
echo "ibuf_ma = $&ibuf_ma"

* bias currents of the band 4 copy
meas tran ivco_bias avg i(v.x4.vmv) from=64n to=68n
meas tran ibuf_bias avg i(v.x4.vmb) from=64n to=68n
meas tran idiv_bias avg i(v.x4.vmd) from=64n to=68n
let i_vco_bias_ua = ivco_bias*1e6
let i_buf_bias_ua = ibuf_bias*1e6
let i_div_bias_ua = idiv_bias*1e6
echo "i_vco_bias_ua = $&i_vco_bias_ua"
echo "i_buf_bias_ua = $&i_buf_bias_ua"
echo "i_div_bias_ua = $&i_div_bias_ua"

* frequency, VCTRL, charge and swings at each point
foreach b 0 1 2 3 4 5 6 7
  let vdiff = v(tp{$b}) - v(tn{$b})
  let vout = v(op{$b}) - v(on{$b})
  foreach k 0 1 2 3 4 5 6
    let tend = 20e-9 + 8e-9*$k
    let tstart = tend - 2.6e-9
    meas tran period trig vdiff val=0 rise=1 td=$&tstart targ vdiff val=0 rise=11 td=$&tstart
    meas tran vctrl avg v(x{$b}.vc) from=$&tstart to=$&tend
    meas tran charge integ i(vi{$b}) from=0 to=$&tend
    meas tran tank_hi max vdiff from=$&tstart to=$&tend
    meas tran tank_lo min vdiff from=$&tstart to=$&tend
    meas tran out_hi max vout from=$&tstart to=$&tend
    meas tran out_lo min vout from=$&tstart to=$&tend
    meas tran node_hi max v(tp{$b}) from=$&tstart to=$&tend
    meas tran gate_hi max v(x{$b}.xvco.vhp) from=$&tstart to=$&tend
    let freq = 10/period/1e9
    let tank = (tank_hi - tank_lo)*1e3
    let out = (out_hi - out_lo)*1e3
    let qfc = charge*1e15
    echo "f_b{$b}_p{$k} = $&freq"
    echo "vc_b{$b}_p{$k} = $&vctrl"
    echo "q_b{$b}_p{$k} = $&qfc"
    echo "tank_b{$b}_p{$k} = $&tank"
    echo "out_b{$b}_p{$k} = $&out"
    let stress = max(max(node_hi, tank_hi), gate_hi - vctrl)
    echo "stress_b{$b}_p{$k} = $&stress"
    unlet period vctrl charge tank_hi tank_lo out_hi out_lo node_hi gate_hi
  end
end

* VCTRL pin current, positive into the pin
* The average spans 200 whole cycles from 16 ns, so the tank current cancels.
foreach k 0 1 2
  let vdiff = v(tpl{$k}) - v(tnl{$k})
  meas tran tfirst when vdiff=0 rise=1 td=16n
  meas tran tlast when vdiff=0 rise=201 td=16n
  meas tran ileak avg i(vl{$k}) from=$&tfirst to=$&tlast
  let leak = -ileak*1e9
  echo "leak_p{$k}_na = $&leak"
  unlet tfirst tlast ileak leak
end

* coil Q at 4.8 GHz over temperature
option temp=-40
ac lin 1 4.8e9 4.8e9
let coil_q_cold = imag(v(qp))/real(v(qp))
echo "coil_q_cold = $&coil_q_cold"
option temp=27
ac lin 1 4.8e9 4.8e9
let coil_q_room = imag(v(qp))/real(v(qp))
echo "coil_q_room = $&coil_q_room"
option temp=125
ac lin 1 4.8e9 4.8e9
let coil_q_hot = imag(v(qp))/real(v(qp))
echo "coil_q_hot = $&coil_q_hot"
.endc
.end
