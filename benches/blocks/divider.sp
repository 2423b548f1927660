Feedback divider chain testbench
* ----------------------------------------------------------------------------
* divider.sp  Divider chain driven by the loaded tank
* ----------------------------------------------------------------------------
.include header.spice
.include solver.spice
.include cells.spice

.csparam vhalf={vdd/2}
.csparam vfull={vdd}

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* Each divider block has its own supply source, so that its current is read
* apart from the oscillator's.
VDDV  vddv  0  {vdd}
VD1   vd1   0  {vdd}
VD2   vd2   0  {vdd}
VD3   vd3   0  {vdd}
VDC   vdc   0  {vdd}
VDT   vdt   0  {vdd}
VDP   vdp   0  {vdd}
VENV  envco 0  {vdd}
VEN   en    0  {vdd}

* ----------------------------------------------------------------------------
* bias cell
* ----------------------------------------------------------------------------
* Every current comes from the bias cell at the deck's corner. It has its own
* enable, because the oscillator's enable drops for the AC and stand-in runs.
VDB   vdb   0  {vdd}
VENB  enb   0  {vdd}
XBIAS vdb 0 enb vdb ivco idiv1 idiv2 idiv3 ic2c ibuf vdb bias

* ----------------------------------------------------------------------------
* oscillator with its loads, as in analog/pll.spice
* ----------------------------------------------------------------------------
VB0   b0s   0  0
VB1   b1s   0  0
VB2   b2s   0  0
RB0   b0s   b0 1k
RB1   b1s   b1 1k
RB2   b2s   b2 1k
VCT   vcts  0  0.25
RCT   vcts  vc 5k
XVCO  vddv  0  envco ivco vc b0 b1 b2 tp tn ct vco
XL    tp    tn ct 0 coil
XBUF  vddv  0  envco ibuf tp tn op on outbuf
CWTP  tp    0  40f ; wire, 20 fF to the divider and 20 fF to the buffer
CWTN  tn    0  40f
COP   op    0  50f ; wire to the ADC load
CON   on    0  50f
RAP   op    ap 20
RAN   on    an 20
CAP   ap    0  250f
CAN   an    0  250f

* ----------------------------------------------------------------------------
* stand-in source at the tank's measured swing
* ----------------------------------------------------------------------------
* The tank's differential resistance at resonance is about Q w L, 300 ohm, so
* each side of the stand-in has 150 ohm. Its amplitude and common mode are set
* in the control block from the tank runs.
VTP   sp    0  dc 0.75 ac 1     sin(0.75  0.25 4.8e9)
VTN   sn    0  dc 0.75 ac 1 180 sin(0.75 -0.25 4.8e9)
RTP   sp    wp 150
RTN   sn    wn 150
CWP   wp    0  20f ; wire
CWN   wn    0  20f

* Stage 1 is fed from the tank or from the stand-in. The unused path is opened
* by its series resistor in the control block.
RKP   tp    xp 1e12
RKN   tn    xn 1e12
RSP   wp    xp 1
RSN   wn    xn 1
VMP   xp    inp 0
VMN   xn    inn 0

* ----------------------------------------------------------------------------
* chain
* ----------------------------------------------------------------------------
XS1 vd1 0 idiv1 inp inn s1p s1n cml_div2 k=2
XS2 vd2 0 idiv2 s1p s1n s2p s2n cml_div2_dc k=1
XS3 vd3 0 idiv3 s2p s2n s3p s3n cml_div2_dc k=0.5
XC  vdc 0 ic2c  s3p s3n ck cml2cmos
XT  vdt 0 en ck fb tspc_div4
CW1P s1p 0 5f ; wire
CW1N s1n 0 5f
CW2P s2p 0 5f
CW2N s2n 0 5f
CW3P s3p 0 5f
CW3N s3n 0 5f
CWCK ck  0 5f
CWFB fb  0 10f

* ----------------------------------------------------------------------------
* FB loads
* ----------------------------------------------------------------------------
* REF rests low, so DN latches high and REFOK falls. FB still sees the input
* gates of both cells, which is all that this bench needs of them.
VREF   refs  0  0
RREF   refs  ref 50
CWREF  ref   0  10f
XREFIN vdp 0 ref refi refin
CWREFI refi  0  10f
XPFD   vdp 0 vdp refi fb up upb dn dnb pfd
XLW    vdp 0 refi fb up dn inwin refok lockwin
CWUP  up  0 10f
CWDN  dn  0 10f
CWUPB upb 0 5f
CWDNB dnb 0 5f

* operating point
* At -40 C the operating point of band 0 fails through gmin stepping, source
* stepping and the transient op. A 1 Tohm shunt on every node, the size of
* gmin, lets it converge.
.option rshunt=1e12

* start-up kick
* A current pulse of about 100 fC starts the tank. An .ic across the coil left
* the operating point without a solution at ss 1.14 V -40 C.
ISTART tn tp pwl(0 0 10p 2m 50p 2m 60p 0)

.control
let vmid = vhalf
let vtop = vfull
let tstep = tank_step
let step_ps = tstep * 1e12
echo solver_step_ps = $&step_ps
set nfail = 0
set nmissing = 0

* stage 1 input capacitance
* The oscillator is held off here, because with the tank enabled and no start
* condition the operating point found no solution at ss 1.14 V -40 C.
alter @venv[dc] = 0
ac lin 1 4.8e9 4.8e9
let cin = imag(i(vmp)) / (2*pi*4.8e9*real(v(inp)))
let cin_ff = abs(cin) * 1e15
print cin_ff
destroy all
alter @venv[dc] = $&vtop

* ----------------------------------------------------------------------------
* tank runs at both ends of the tuning range
* ----------------------------------------------------------------------------
* Band 0 at 0.25 V gives the lowest frequency and the smallest swing, band 7
* at 0.85 V the highest frequency. Figures are taken over the last four FB
* periods, after the tank has settled.
alter @rsp[resistance] = 1e12
alter @rsn[resistance] = 1e12
alter @rkp[resistance] = 1
alter @rkn[resistance] = 1
save v(inp) v(inn) v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(ck) v(fb) v(xt.q1)
+ i(vd1) i(vd2) i(vd3) i(vdc) i(vdt)
set drive_pp = 99
set drive_cm = 0.75
foreach band 0 7
  if $band eq 0
    set end = low
    alter @vct[dc] = 0.25
    alter @vb0[dc] = 0
    alter @vb1[dc] = 0
    alter @vb2[dc] = 0
  else
    set end = high
    alter @vct[dc] = 0.85
    alter @vb0[dc] = $&vtop
    alter @vb1[dc] = $&vtop
    alter @vb2[dc] = $&vtop
  end
  tran $&tstep 80n 0 $&tstep
  let npt = length(time)
  let vin = v(inp) - v(inn)
  let din = vin gt 0
  let dout = v(fb) gt vmid
  let rises = mean(dout[1,npt-1] * (1 - dout[0,npt-2])) * (npt-1)
  if rises lt 6
    meas tran end_hi max vin from=70n to=80n
    meas tran end_lo min vin from=70n to=80n
    meas tran s1_hi max v(s1p) from=70n to=80n
    meas tran s1_lo min v(s1p) from=70n to=80n
    let end_mv = (end_hi - end_lo) * 1e3
    let s1_mv = (s1_hi - s1_lo) * 1e3
    echo no_fb_{$end}: $&rises FB rises, tank $&end_mv mV p-p, stage 1 output $&s1_mv mV p-p
    let nmissing = $nmissing + 1
    set nmissing = $&nmissing
  else
    let first = rises - 4
    meas tran ta when v(fb)=$&vmid rise=$&first
    meas tran tb when v(fb)=$&vmid rise=$&rises

    * tank swing and frequency
    meas tran tank_hi max vin from=$&ta to=$&tb
    meas tran tank_lo min vin from=$&ta to=$&tb
    meas tran tank_cm avg v(inp) from=$&ta to=$&tb
    let tank_pp = tank_hi - tank_lo
    let tank_mvpp = tank_pp * 1e3
    echo tank_{$end}_mvpp = $&tank_mvpp
    echo tank_{$end}_cm_v = $&tank_cm
    if tank_pp lt $drive_pp
      set drive_pp = $&tank_pp
      set drive_cm = $&tank_cm
    end
    let win = (time ge ta) * (time lt tb)
    let edges_in = mean(win[1,npt-1] * din[1,npt-1] * (1 - din[0,npt-2])) * (npt-1)
    let edges_out = mean(win[1,npt-1] * dout[1,npt-1] * (1 - dout[0,npt-2])) * (npt-1)
    let ratio = edges_in / edges_out
    let f_ghz = edges_in / (tb - ta) / 1e9
    echo ratio_tank_{$end} = $&ratio
    echo f_tank_{$end}_ghz = $&f_ghz
    if (abs(edges_out - 4) gt 0.5) | (abs(edges_in - 128) gt 0.5)
      let nfail = $nfail + 1
      set nfail = $&nfail
    end

    * supply current of each block
    meas tran id1 avg i(vd1) from=$&ta to=$&tb
    meas tran id2 avg i(vd2) from=$&ta to=$&tb
    meas tran id3 avg i(vd3) from=$&ta to=$&tb
    meas tran idc avg i(vdc) from=$&ta to=$&tb
    meas tran idt avg i(vdt) from=$&ta to=$&tb
    let idd_s1 = -id1 * 1e3
    let idd_s2 = -id2 * 1e3
    let idd_s3 = -id3 * 1e3
    let idd_c2c = -idc * 1e3
    let idd_tspc = -idt * 1e3
    let idd = idd_s1 + idd_s2 + idd_s3 + idd_c2c + idd_tspc
    let power = idd * vtop
    echo idd_s1_{$end}_ma = $&idd_s1
    echo idd_s2_{$end}_ma = $&idd_s2
    echo idd_s3_{$end}_ma = $&idd_s3
    echo idd_c2c_{$end}_ma = $&idd_c2c
    echo idd_tspc_{$end}_ma = $&idd_tspc
    echo idd_{$end}_ma = $&idd
    echo power_{$end}_mw = $&power

    * differential swing of each stage
    let d1 = v(s1p) - v(s1n)
    let d2 = v(s2p) - v(s2n)
    let d3 = v(s3p) - v(s3n)
    meas tran d1hi max d1 from=$&ta to=$&tb
    meas tran d1lo min d1 from=$&ta to=$&tb
    meas tran d2hi max d2 from=$&ta to=$&tb
    meas tran d2lo min d2 from=$&ta to=$&tb
    meas tran d3hi max d3 from=$&ta to=$&tb
    meas tran d3lo min d3 from=$&ta to=$&tb
    let swing1 = (d1hi - d1lo) * 1e3
    let swing2 = (d2hi - d2lo) * 1e3
    let swing3 = (d3hi - d3lo) * 1e3
    echo swing_s1_{$end}_mvpp = $&swing1
    echo swing_s2_{$end}_mvpp = $&swing2
    echo swing_s3_{$end}_mvpp = $&swing3

    * duty of the converter and of FB
    meas tran ckr1 when v(ck)=$&vmid rise=1 td=$&ta
    meas tran ckf1 when v(ck)=$&vmid fall=1 td=$&ckr1
    meas tran ckr2 when v(ck)=$&vmid rise=1 td=$&ckf1
    let duty_ck = 100 * (ckf1 - ckr1) / (ckr2 - ckr1)
    echo duty_ck_pct_tank_{$end} = $&duty_ck
    meas tran fbf1 when v(fb)=$&vmid fall=1 td=$&ta
    let duty_fb = 100 * (fbf1 - ta) / (tb - ta) * 4
    echo duty_fb_pct_tank_{$end} = $&duty_fb

    * Each edge is traced back to the latest edge of the stage before, because
    * every stage delay is shorter than the period at its input.
    meas tran t4 when v(xt.q1)=$&vmid rise=last to=$&tb
    meas tran t3 when v(ck)=$&vmid rise=last to=$&t4
    meas tran t2 when v(s3p)=v(s3n) cross=last to=$&t3
    meas tran t1 when v(s2p)=v(s2n) cross=last to=$&t2
    meas tran t0 when v(s1p)=v(s1n) cross=last to=$&t1
    meas tran tin when v(inp)=v(inn) fall=last to=$&t0
    let delay = (tb - tin) * 1e12
    echo delay_{$end}_ps = $&delay
  end
  destroy all
end

* ----------------------------------------------------------------------------
* stand-in at the smaller tank swing, above the range
* ----------------------------------------------------------------------------
* The source amplitude is the tank's swing, so stage 1 sees a little less than
* the tank gave it.
alter @rkp[resistance] = 1e12
alter @rkn[resistance] = 1e12
alter @rsp[resistance] = 1
alter @rsn[resistance] = 1
alter @venv[dc] = 0
* Without a tank swing to copy, the stand-in run counts as missing.
if $drive_pp gt 50
  echo no_fb_stand_in: no tank run gave a swing to copy
  let nmissing = $nmissing + 1
  set nmissing = $&nmissing
  set drive_pp = 0.5
end
let drive_mvpp = $drive_pp * 1e3
print drive_mvpp
let half = $drive_pp / 4
set amp = $&half
foreach ghz 5.3
  let freq = $ghz * 1e9
  alter @vtp[sin] = [ $drive_cm  $amp $&freq ]
  alter @vtn[sin] = [ $drive_cm -$amp $&freq ]
  let tstop = 300 / freq
  tran $&tstep $&tstop 0 $&tstep
  let npt = length(time)
  let vin = v(inp) - v(inn)
  let din = vin gt 0
  let dout = v(fb) gt vmid
  let rises = mean(dout[1,npt-1] * (1 - dout[0,npt-2])) * (npt-1)
  if rises lt 6
    echo no_fb_{$ghz}: $&rises FB rises with the stand-in
    let nmissing = $nmissing + 1
    set nmissing = $&nmissing
  else
    let first = rises - 4
    meas tran ta when v(fb)=$&vmid rise=$&first
    meas tran tb when v(fb)=$&vmid rise=$&rises
    let win = (time ge ta) * (time lt tb)
    let edges_in = mean(win[1,npt-1] * din[1,npt-1] * (1 - din[0,npt-2])) * (npt-1)
    let edges_out = mean(win[1,npt-1] * dout[1,npt-1] * (1 - dout[0,npt-2])) * (npt-1)
    let ratio = edges_in / edges_out
    echo ratio_ghz_$ghz = $&ratio
    if (abs(edges_out - 4) gt 0.5) | (abs(edges_in - 128) gt 0.5)
      let nfail = $nfail + 1
      set nfail = $&nfail
    end

    meas tran in_hi max vin from=$&ta to=$&tb
    meas tran in_lo min vin from=$&ta to=$&tb
    let in_mvpp = (in_hi - in_lo) * 1e3
    echo in_mvpp_ghz_$ghz = $&in_mvpp
    meas tran ckr1 when v(ck)=$&vmid rise=1 td=$&ta
    meas tran ckf1 when v(ck)=$&vmid fall=1 td=$&ckr1
    meas tran ckr2 when v(ck)=$&vmid rise=1 td=$&ckf1
    let duty_ck = 100 * (ckf1 - ckr1) / (ckr2 - ckr1)
    echo duty_ck_pct_ghz_$ghz = $&duty_ck
  end
  destroy all
end

let range_fail = $nfail
print range_fail
if $nmissing gt 0
  echo Error: no FB edges in $nmissing runs, listed in the no_fb lines
end

* ----------------------------------------------------------------------------
* enable low
* ----------------------------------------------------------------------------
alter @ven[dc] = 0
tran $&tstep 20n 0 $&tstep
meas tran fb_max max v(fb) from=10n to=20n
meas tran idd_off avg i(vdt) from=10n to=20n
let fb_en_low_max_mv = fb_max * 1e3
let idd_tspc_en_low_ua = -idd_off * 1e6
print fb_en_low_max_mv idd_tspc_en_low_ua
.endc
.end
