Charge pump and trim DAC testbench
* ----------------------------------------------------------------------------
* cp.sp  Charge pump with trim DAC, statics, noise and charge
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice

.include solver.spice

* ---------------------------------------------------------------------------
* Fixtures
* ---------------------------------------------------------------------------
.subckt drive2 vdd vss in out
XMP1 mid in  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMN1 mid in  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP2 out mid vdd vdd sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMN2 out mid vss vss sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
.ends drive2

VDD   vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Bias cells, one a pump
* ---------------------------------------------------------------------------
* Each bias cell has its own supply, so the pump's supply current holds only the
* I_CP current that its input diode passes. The other outputs sink into 0.6 V,
* about where their own loads hold them, so that every sink is saturated.
VDDB  vddb  0 {vdd}
VLOAD load  0 0.6
XBIAS  vddb 0 vddb icpb  load load load load load load load bias
XBIAST vddb 0 vddb icptb load load load load load load load bias
VICP  icp  icpb  dc 0 ac 1
VICPT icpt icptb 0

* ---------------------------------------------------------------------------
* Static pump, VCP forced
* ---------------------------------------------------------------------------
XCP   vdd 0 en icp up upb dn dnb pup vbp vcp cp
XDAC  vdd 0 vbp d0 d1 d2 d3 pup dac

* logic levels behind a source resistance
VEN   en_s  0 {vdd}
VUP   up_s  0 0
VUPB  upb_s 0 {vdd}
VDN   dn_s  0 0
VDNB  dnb_s 0 {vdd}
VCODE code  0 8
BD0   d0_s  0 V = {vdd}*(floor((v(code)+0.25)/1) - 2*floor((v(code)+0.25)/2))
BD1   d1_s  0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
BD2   d2_s  0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
BD3   d3_s  0 V = {vdd}*floor((v(code)+0.25)/8)
REN   en_s  en  1k
RUP   up_s  up  1k
RUPB  upb_s upb 1k
RDN   dn_s  dn  1k
RDNB  dnb_s dnb 1k
RD0   d0_s  d0  1k
RD1   d1_s  d1  1k
RD2   d2_s  d2  1k
RD3   d3_s  d3  1k
CUP   up  0 10f
CDN   dn  0 10f

* The 1 ohm sense resistor is noiseless, so .noise reads the pump current alone.
VCPF  hold  0 0.55
RSNS  vcp   hold 1 noisy=0

* ---------------------------------------------------------------------------
* Pulsed pump, VCP held by a capacitor
* ---------------------------------------------------------------------------
VDDT  vddt 0 {vdd}
XCPT  vddt 0 vddt icpt upt upbt dnt dnbt pupt vbpt vcpt cp
XDACT vddt 0 vbpt 0 0 0 vddt pupt dac

* 150 MHz, UP and DN 150 ps together
VPU   pu  0 pulse(0 {vdd} 2n 20p 20p 150p 6.6667n)
VPUB  pub 0 pulse({vdd} 0 2n 20p 20p 150p 6.6667n)
XDUP  vddt 0 pu  upt  drive2
XDUPB vddt 0 pub upbt drive2
XDDN  vddt 0 pu  dnt  drive2
XDDNB vddt 0 pub dnbt drive2
CUPT  upt 0 10f
CDNT  dnt 0 10f

VQ    vcpt  hold_cap 0
CHOLD hold_cap 0 1n
.ic v(hold_cap)=0.55

* The 1 Gohm bleeder defines VCP for the operating points of .noise and .op.
VHT   holdt 0 0.55
RBLD  hold_cap holdt 1G

* The folded buffer's inner nodes are preset, because the operating point can
* otherwise stop on a singular matrix.
.nodeset v(xcp.left)=0.27 v(xcp.amp)=0.45 v(xcp.vpc)=0.38 v(xcp.fap)=0.9 v(xcp.fop)=0.9 v(xcp.fan)=0.13 v(xcp.fon)=0.14 v(xcp.vbn)=0.27 v(xcp.vcn)=0.4 v(xcp.dummy)=0.55
.nodeset v(xcpt.left)=0.27 v(xcpt.amp)=0.45 v(xcpt.vpc)=0.38 v(xcpt.fap)=0.9 v(xcpt.fop)=0.9 v(xcpt.fan)=0.13 v(xcpt.fon)=0.14 v(xcpt.vbn)=0.27 v(xcpt.vcn)=0.4 v(xcpt.dummy)=0.55

.csparam vddc = {vdd}

.control
set noaskquit

* ---------------------------------------------------------------------------
* Currents and buffer offset over VCP, code 8
* ---------------------------------------------------------------------------
alter vup dc = vddc
alter vupb dc = 0
dc vcpf 0.25 0.85 0.15
let iupv = i(vcpf)*1e6

alter vup dc = 0
alter vupb dc = vddc
alter vdn dc = vddc
alter vdnb dc = 0
dc vcpf 0.25 0.85 0.15
let idnv = -i(vcpf)*1e6

alter vdn dc = 0
alter vdnb dc = vddc
dc vcpf 0.25 0.85 0.15
let offv = (v(xcp.dummy) - v(vcp))*1e3
let iupv = dc1.iupv
let idnv = dc2.idnv
let mismatchv = 200*(iupv - idnv)/(iupv + idnv)
let index = 0
let offset_max = 0
while index < 5
  let mv = 250 + 150*index
  let iup = iupv[index]
  let idn = idnv[index]
  let mismatch = mismatchv[index]
  let offset = offv[index]
  echo iup_ua_$&mv = $&iup
  echo idn_ua_$&mv = $&idn
  echo mismatch_pct_$&mv = $&mismatch
  echo offset_mv_$&mv = $&offset
  if abs(offset) > offset_max
    let offset_max = abs(offset)
  end
  let index = index + 1
end
echo offset_max_mv = $&offset_max

* ---------------------------------------------------------------------------
* UP current over the code, VCP 0.55 V
* ---------------------------------------------------------------------------
alter vcpf dc = 0.55
alter vup dc = vddc
alter vupb dc = 0
dc vcode 0 15 1
let codes = i(vcpf)*1e6
let lsb = (codes[15] - codes[0])/15
let monotonic = 1
let dnl_max = 0
let first = codes[0]
echo iup_code_0 = $&first
let code = 1
while code < 16
  let step = codes[code] - codes[code - 1]
  let dnl = step/lsb - 1
  if step <= 0
    let monotonic = 0
  end
  if abs(dnl) > dnl_max
    let dnl_max = abs(dnl)
  end
  let iupc = codes[code]
  echo iup_code_$&code = $&iupc
  echo step_ua_$&code = $&step
  echo dnl_lsb_$&code = $&dnl
  let code = code + 1
end
let range_low_pct = 100*(codes[0]/codes[8] - 1)
let range_high_pct = 100*(codes[15]/codes[8] - 1)
echo lsb_ua = $&lsb
echo dnl_max_lsb = $&dnl_max
echo monotonic = $&monotonic
echo range_low_pct = $&range_low_pct
echo range_high_pct = $&range_high_pct

* ---------------------------------------------------------------------------
* UP current sag at high VCP, code 8
* ---------------------------------------------------------------------------
alter vcode dc = 8
dc vcpf 0.55 1.15 0.01
let iupsag = i(vcpf)*1e6
let vsweep = v(vcp)
let vsag = 0
let point = 0
while point < length(iupsag)
  if vsag = 0
    if iupsag[point] < 0.98*iupsag[0]
      let vsag = vsweep[point]*1e3
    end
  end
  let point = point + 1
end
let iup_1030 = iupsag[48]
echo vcp_sag2pct_mv = $&vsag
echo iup_vcp1030_ua = $&iup_1030

* ---------------------------------------------------------------------------
* EN low leakage and supply current, VCP 0.55 V
* ---------------------------------------------------------------------------
* The supply current leaves out the current that the bias cell sinks from I_CP.
alter vcpf dc = 0.55
op
let ibias = i(vicp)*1e6
echo i_cp_bias_ua = $&ibias
alter ven dc = 0
alter vup dc = 0
alter vupb dc = vddc
op
let ileak = abs(i(vcpf))*1e9
let icc = -i(vdd)*1e6 - i(vicp)*1e6
echo ileak_en_off_na = $&ileak
echo icc_en_off_ua = $&icc
alter ven dc = vddc
alter vup dc = vddc
alter vupb dc = 0
alter vdn dc = vddc
alter vdnb dc = 0
op
let icc = -i(vdd)*1e6 - i(vicp)*1e6
echo icc_on_ua = $&icc

* ---------------------------------------------------------------------------
* Output noise, UP and DN both into VCP
* ---------------------------------------------------------------------------
noise v(vcp, hold) vicp dec 10 100k 10meg
setplot previous
let fnoise = frequency[10]
let inoise = onoise_spectrum[10]*1e12
echo noise_freq_hz = $&fnoise
echo noise_pa_rthz = $&inoise

* ---------------------------------------------------------------------------
* Net charge per cycle, VCP held at 0.55 V
* ---------------------------------------------------------------------------
tran $&switch_step 70n 0 $&switch_step
meas tran q_cycles integ i(vq) from=16.6667n to=70n
let q_fc = q_cycles/8*1e15
let iavg_na = q_cycles/53.3333e-9*1e9
echo q_net_fc = $&q_fc
echo i_static_na = $&iavg_na
meas tran dummy_pp pp v(xcpt.dummy) from=16.6667n to=70n
meas tran vcpt_end find v(vcpt) at=69.9n
let dpp = dummy_pp*1e3
echo dummy_pp_mv = $&dpp
echo vcp_end_v = $&vcpt_end
.endc
.end
