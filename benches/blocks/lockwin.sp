* lockwin testbench
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* lockwin.sp  Lock window and reference-loss testbench
* ----------------------------------------------------------------------------
.include solver.spice

.param period=6.6667n refper=6.6667n skew=0 tstop=1

* ---------------------------------------------------------------- bench driver
.subckt driver VDD VSS IN OUT
XMAP mid IN  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMAN mid IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBP OUT mid VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMBN OUT mid VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
.ends driver

* supplies
VDD  vdd  0 {vdd}
VSS  vss  0 0
VEN  en   0 {vdd}

* stimulus, REF leads FB by skew and stops at tstop
VREFP refp 0 pulse(0 {vdd} 1n 50p 50p {refper/2-50p} {refper})
BREFS refs 0 v = time < tstop ? v(refp) : 0
VFBS  fbs  0 pulse(0 {vdd} {1n+skew} 50p 50p {period/2-50p} {period})
XDREF vdd vss refs ref driver
XDFB  vdd vss fbs  fb  driver

* PFD and device under test
XPFD vdd vss en ref fb up upb dn dnb pfd
XWIN vdd vss ref fb up dn inwin refok lockwin

* loads, the pump and arbiter inputs on UP and DN
CUP   up    0 15f
CDN   dn    0 15f
CUPB  upb   0 8f
CDNB  dnb   0 8f
CIN   inwin 0 5f
COK   refok 0 5f

.control
let lead_in = 0
let lead_out = 0
let lag_in = 0
let lag_out = 0

* window, REF leading
foreach s 0.2n 0.25n 0.3n 0.35n 0.4n 0.45n 0.5n 0.55n 0.6n 0.65n 0.7n 0.75n 0.8n 0.9n 1.0n
  alterparam skew = $s
  reset
  tran $&gate_step 22n 0 $&gate_step
  let half = v(vdd)[1]/2
  meas tran level find v(inwin) at=21n
  if level > half
    let lead_in = $s
  else
    if lead_out = 0
      let lead_out = $s
    end
  end
end

* window, FB leading
foreach s 0.2n 0.25n 0.3n 0.35n 0.4n 0.45n 0.5n 0.55n 0.6n 0.65n 0.7n 0.75n 0.8n 0.9n 1.0n
  alterparam skew = -$s
  reset
  tran $&gate_step 22n 0 $&gate_step
  let half = v(vdd)[1]/2
  meas tran level find v(inwin) at=21n
  if level > half
    let lag_in = $s
  else
    if lag_out = 0
      let lag_out = $s
    end
  end
end
* an edge beyond the sweep is reported as 1.5 ns
if lead_out = 0
  let lead_out = 2n
end
if lag_out = 0
  let lag_out = 2n
end
let window_lead_ns = 0.5e9*(lead_in + lead_out)
let window_lag_ns = 0.5e9*(lag_in + lag_out)
print window_lead_ns window_lag_ns

* start from the operating point, REF 1 ns ahead
* INWIN is read just before the second to fifth REF edges. The level before the first
* REF edge is not checked because every latch node idles at the in-window value.
alterparam skew = 1n
reset
tran $&gate_step 30n 0 $&gate_step
let half = v(vdd)[1]/2
let inwin_start_high = 0
foreach edge 7.65n 14.32n 20.98n 27.65n
  let level = v(vdd)[1]
  meas tran level find v(inwin) at=$edge
  if level > half
    let inwin_start_high = inwin_start_high + 1
  end
end
print inwin_start_high

* REF stops
alterparam skew = 0
alterparam tstop = 20n
reset
tran $&gate_step 60n 0 $&gate_step
let half = v(vdd)[1]/2
meas tran ref_last when v(ref)=$&half rise=3
meas tran refok_low when v(refok)=$&half fall=1
let refok_fall_ns = 1e9*(refok_low - ref_last)
print refok_fall_ns

* REF 10 percent slow for 30 cycles
alterparam tstop = 1
alterparam refper = 7.3333n
reset
tran $&window_step 230n 0 $&window_step
let half = v(vdd)[1]/2
meas tran refok_min_v min v(refok) from=5n to=225n
let refok_false_drops = refok_min_v lt half
print refok_min_v refok_false_drops
.endc
.end
