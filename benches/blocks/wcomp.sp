wcomp block testbench
* ----------------------------------------------------------------------------
* wcomp.sp  Window comparator trip points, hysteresis and kickback
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include solver.spice

* receiving diode loads
.subckt load PIN VDD
XM PIN PIN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends load

* synchroniser input
.subckt sink IN VDD VSS
XP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sink

* ----------------------------------------------------------------------------
* Bias from the real bias cell
* ----------------------------------------------------------------------------
VDDB  VDDB 0 {vdd}
XBIAS VDDB 0 VDDB B1 B2 B3 B4 B5 B6 BOFF BCMP bias
XL1 B1 VDDB load
XL2 B2 VDDB load
XL3 B3 VDDB load
XL4 B4 VDDB load
XL5 B5 VDDB load
XL6 B6 VDDB load
VICMP ICMP BCMP 0

* ----------------------------------------------------------------------------
* VCTRL ramp behind the filter's source resistance
* ----------------------------------------------------------------------------
VRAMP RAMP 0 PWL(0 0.1 1u 0.1 21u 1.0 41u 0.1)
RSRC  RAMP VCTRL 5k
CFILT VCTRL 0 0.6p
VSENSE VCTRL VPIN 0

VDDC VDDC 0 {vdd}
XCMP VDDC 0 VDDC ICMP VPIN WHI WLO wcomp
XSH WHI VDDC 0 sink
XSL WLO VDDC 0 sink

* ----------------------------------------------------------------------------
* EN low
* ----------------------------------------------------------------------------
VDDO VDDO 0 {vdd}
VMID VMID 0 0.55
XOFF VDDO 0 0 BOFF VMID WHIOFF WLOOFF wcomp

.control
op
let idd_off_na  = -i(VDDO)*1e9
let whi_off_mv  = v(WHIOFF)*1e3
let wlo_off_mv  = v(WLOOFF)*1e3
print idd_off_na whi_off_mv wlo_off_mv

tran $&ramp_step 41u 0 $&ramp_step
let half = v(VDDC)[0]/2

* trip points
meas tran hi_rise  find v(VPIN) when v(WHI)=$&half rise=1
meas tran hi_fall  find v(VPIN) when v(WHI)=$&half fall=1
meas tran lo_rel   find v(VPIN) when v(WLO)=$&half fall=1
meas tran lo_set   find v(VPIN) when v(WLO)=$&half rise=1
meas tran t_hi_rise when v(WHI)=$&half rise=1
meas tran t_hi_fall when v(WHI)=$&half fall=1
meas tran t_lo_rel  when v(WLO)=$&half fall=1
meas tran t_lo_set  when v(WLO)=$&half rise=1
let whi_rise_mv = hi_rise*1e3
let whi_fall_mv = hi_fall*1e3
let wlo_set_mv  = lo_set*1e3
let wlo_rel_mv  = lo_rel*1e3
let whi_hyst_mv = whi_rise_mv - whi_fall_mv
let wlo_hyst_mv = wlo_rel_mv - wlo_set_mv

* supply current at VCTRL near 0.55 V
let quiet   = (time gt 10.5u) * (time lt 11.5u)
let idd_ua  = -mean(i(VDDC)*quiet)/mean(quiet)*1e6
let icmp_ua = mean(i(VICMP)*quiet)/mean(quiet)*1e6
let idd_own_ua = idd_ua - icmp_ua

print whi_rise_mv whi_fall_mv whi_hyst_mv wlo_set_mv wlo_rel_mv wlo_hyst_mv
print idd_ua icmp_ua idd_own_ua

* kickback and input capacitance
* The kick is the charge drawn in the 200 ns around a toggle less the charge drawn
* in an equal window 250 ns earlier, which removes the ramp's own gate current.
let toggles = vector(4)
let toggles[0] = t_hi_rise
let toggles[1] = t_hi_fall
let toggles[2] = t_lo_rel
let toggles[3] = t_lo_set
let slope = 0.9/20u
let last = length(time) - 1
let quiet_charge = integ(i(VSENSE)*quiet)
let cin_ff = quiet_charge[last]/1u/slope*1e15
let kick_worst = 0
let index = 0
while index lt 4
  let center = toggles[index]
  let around = (time gt center - 50n) * (time lt center + 150n)
  let before = (time gt center - 450n) * (time lt center - 250n)
  let charge_around = integ(i(VSENSE)*around)
  let charge_before = integ(i(VSENSE)*before)
  let charge = charge_around[last] - charge_before[last]
  if abs(charge) gt kick_worst
    let kick_worst = abs(charge)
  end
  let index = index + 1
end
let kick_af = kick_worst*1e18
print cin_ff kick_af
.endc
.end
