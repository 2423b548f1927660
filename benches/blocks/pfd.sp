* pfd testbench
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* pfd.sp  Phase-frequency detector testbench
* ----------------------------------------------------------------------------
.include solver.spice

.param period=6.6667n skew=0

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
VDRV vdrv 0 {vdd}

* stimulus, FB later than REF by skew
* REF passes refin as on the chip. FB passes a second refin, whose driver
* equals tspc_div4's FB driver, with the REF port's wire at its input, so the
* two paths are alike and the pins meet at zero skew. Both copies run from
* the drivers' supply, so that i(vdd) stays the PFD's.
VREFS  refs 0 pulse(0 {vdd} 1n       50p 50p {period/2-50p} {period})
VFBS   fbs  0 pulse(0 {vdd} {1n+skew} 50p 50p {period/2-50p} {period})
XDREF  vdrv vss refs ref  driver
XREFIN vdrv vss ref  refi refin
XDFB   vdrv vss fbs  fbd  driver
XFBIN  vdrv vss fbd  fb   refin

* device under test
XPFD vdd vss en refi fb up upb dn dnb pfd

* loads
CWREF  ref  0 10f
CWREFI refi 0 10f
CWFBD  fbd  0 10f
CWFB   fb   0 10f
CUP  up  0 20f
CDN  dn  0 20f
CUPB upb 0 8f
CDNB dnb 0 8f

.control
* zero skew
alterparam skew = 0
reset
tran $&edge_step 42n 0 $&edge_step
let half = v(vdd)[1]/2
meas tran ref_rise when v(refi)=$&half rise=4
meas tran fb_rise  when v(fb)=$&half  rise=4
meas tran up_rise  when v(up)=$&half  rise=4
meas tran dn_rise  when v(dn)=$&half  rise=4
meas tran up_fall  when v(up)=$&half  fall=4
meas tran dn_fall  when v(dn)=$&half  fall=4
meas tran upb_fall when v(upb)=$&half fall=4
meas tran upb_rise when v(upb)=$&half rise=4
meas tran dnb_fall when v(dnb)=$&half fall=4
meas tran dnb_rise when v(dnb)=$&half rise=4
meas tran i_avg avg i(vdd) from=20n to=40n
let t_d_ps = 1e12*(min(up_fall, dn_fall) - max(up_rise, dn_rise))
let ref_to_up_ps = 1e12*(up_rise - ref_rise)
let fb_to_dn_ps = 1e12*(dn_rise - fb_rise)
let path_mismatch_ps = ref_to_up_ps - fb_to_dn_ps
let skew_up_rise = abs(upb_fall - up_rise)
let skew_up_fall = abs(upb_rise - up_fall)
let skew_dn_rise = abs(dnb_fall - dn_rise)
let skew_dn_fall = abs(dnb_rise - dn_fall)
let complement_skew_ps = 1e12*max(max(skew_up_rise, skew_up_fall), max(skew_dn_rise, skew_dn_fall))
let upb_lead_set_ps = 1e12*(up_rise - upb_fall)
let upb_lead_reset_ps = 1e12*(up_fall - upb_rise)
let supply_current_ua = -1e6*i_avg
print t_d_ps ref_to_up_ps fb_to_dn_ps path_mismatch_ps complement_skew_ps
print upb_lead_set_ps upb_lead_reset_ps supply_current_ua

* REF leads by 20 ps
alterparam skew = 20p
reset
tran $&edge_step 30n 0 $&edge_step
let half = v(vdd)[1]/2
meas tran up_rise when v(up)=$&half rise=3
meas tran up_fall when v(up)=$&half fall=3
meas tran dn_rise when v(dn)=$&half rise=3
meas tran dn_fall when v(dn)=$&half fall=3
let up_width_p20_ps = 1e12*(up_fall - up_rise)
let dn_width_p20_ps = 1e12*(dn_fall - dn_rise)
let net_p20_ps = up_width_p20_ps - dn_width_p20_ps
print up_width_p20_ps dn_width_p20_ps net_p20_ps

* FB leads by 20 ps
alterparam skew = -20p
reset
tran $&edge_step 30n 0 $&edge_step
let half = v(vdd)[1]/2
meas tran up_rise when v(up)=$&half rise=3
meas tran up_fall when v(up)=$&half fall=3
meas tran dn_rise when v(dn)=$&half rise=3
meas tran dn_fall when v(dn)=$&half fall=3
let up_width_m20_ps = 1e12*(up_fall - up_rise)
let dn_width_m20_ps = 1e12*(dn_fall - dn_rise)
let net_m20_ps = up_width_m20_ps - dn_width_m20_ps
print up_width_m20_ps dn_width_m20_ps net_m20_ps

* EN low, REF and FB still running
alterparam skew = 0
reset
alter ven = 0
tran $&edge_step 30n 0 $&edge_step
meas tran up_off max v(up) from=5n to=30n
meas tran dn_off max v(dn) from=5n to=30n
meas tran i_off avg i(vdd) from=10n to=30n
let en_low_up_max_mv = 1e3*up_off
let en_low_dn_max_mv = 1e3*dn_off
let en_low_current_ua = -1e6*i_off
print en_low_up_max_mv en_low_dn_max_mv en_low_current_ua
.endc
.end
