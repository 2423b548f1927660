pump currents, DAC steps and noise for the model bench
* ----------------------------------------------------------------------------
* pump.sp  Pump and DAC at the lock voltage, fed by the bias cell
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice

* receiving diode loads
.subckt load PIN VDD
XM PIN PIN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends load

VDD  vdd 0 {vdd}

* bias cell, I_CP to the pump and the rest to diode loads
XBIAS vdd 0 vdd icp o2 o3 o4 o5 o6 o7 o8 bias
XL2 o2 vdd load
XL3 o3 vdd load
XL4 o4 vdd load
XL5 o5 vdd load
XL6 o6 vdd load
XL7 o7 vdd load
XL8 o8 vdd load

XCP  vdd 0 en icp up upb dn dnb pup vbp vcp cp
XDAC vdd 0 vbp d0 d1 d2 d3 pup dac

* logic levels behind a gate's output resistance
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
VHOLD hold 0 dc @VCTRL@ ac 1
RSNS  vcp  hold 1 noisy=0

.csparam vddc = {vdd}

.control
set num_threads=1
* UP at code 8, then DN, over the window
alter vup dc = vddc
alter vupb dc = 0
dc vhold 0.25 0.85 0.1
let iup = i(vhold)
wrdata pump_up.dat iup
alter vup dc = 0
alter vupb dc = vddc
alter vdn dc = vddc
alter vdnb dc = 0
dc vhold 0.25 0.85 0.1
let idn = -i(vhold)
wrdata pump_dn.dat idn

* UP over the code at the lock voltage
alter vdn dc = 0
alter vdnb dc = vddc
alter vup dc = vddc
alter vupb dc = 0
alter vhold dc = @VCTRL@
dc vcode 0 15 1
let icode = i(vhold)
wrdata pump_code.dat icode

* noise with UP and DN both on, code 8
alter vcode dc = 8
alter vdn dc = vddc
alter vdnb dc = 0
noise v(vcp, hold) vhold dec 10 1k 100meg
setplot previous
wrdata pump_noise.dat onoise_spectrum
.endc
.end
