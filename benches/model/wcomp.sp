window comparator trips for the model bench
* ----------------------------------------------------------------------------
* wcomp.sp  Window comparator trip points at the corner
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
@OPTION@

* receiving diode loads
.subckt load PIN VDD
XM PIN PIN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends load

* synchroniser input
.subckt sink IN VDD VSS
XP OUT IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN OUT IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends sink

* bias from the real bias cell
VDDB  VDDB 0 {vdd}
XBIAS VDDB 0 VDDB B1 B2 B3 B4 B5 B6 B7 ICMP bias
XL1 B1 VDDB load
XL2 B2 VDDB load
XL3 B3 VDDB load
XL4 B4 VDDB load
XL5 B5 VDDB load
XL6 B6 VDDB load
XL7 B7 VDDB load

* VCTRL ramp behind the filter's source resistance, 0.1 V to 1.0 V and back in 8 us each
VRAMP RAMP 0 PWL(0 0.1 0.5u 0.1 8.5u 1.0 16.5u 0.1)
RSRC  RAMP VCTRL 5k
CFILT VCTRL 0 0.6p

VDDC VDDC 0 {vdd}
XCMP VDDC 0 VDDC ICMP VCTRL WHI WLO wcomp
XSH WHI VDDC 0 sink
XSL WLO VDDC 0 sink

.save v(VCTRL) v(WHI) v(WLO) v(VDDC)
.control
set num_threads=1
@TRAN@
let half = v(VDDC)[0]/2
meas tran whi_set  find v(VCTRL) when v(WHI)=$&half rise=1
meas tran whi_clear find v(VCTRL) when v(WHI)=$&half fall=1
meas tran wlo_clear find v(VCTRL) when v(WLO)=$&half fall=1
meas tran wlo_set  find v(VCTRL) when v(WLO)=$&half rise=1
let whi_set_mv = whi_set*1e3
let whi_clear_mv = whi_clear*1e3
let wlo_set_mv = wlo_set*1e3
let wlo_clear_mv = wlo_clear*1e3
print whi_set_mv whi_clear_mv wlo_set_mv wlo_clear_mv
.endc
.end
