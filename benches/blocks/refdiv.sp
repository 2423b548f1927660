* refdiv testbench
.include header.spice
.include cells.spice

* ----------------------------------------------------------------------------
* refdiv.sp  Reference divider testbench
* ----------------------------------------------------------------------------
.include solver.spice

* ---------------------------------------------------------------- bench driver
.subckt driver VDD VSS IN OUT
XMAP mid IN  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1
XMAN mid IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMBP OUT mid VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 m=1
XMBN OUT mid VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 m=1
.ends driver

* supplies and REF
VDD  vdd  0 {vdd}
VSS  vss  0 0
VREFS refs 0 pulse(0 {vdd} 1n 50p 50p 3.2833n 6.6667n)
XDREF vdd vss refs ref driver

* two dividers started from opposite states
XLOW  vdd vss ref clklow  refdiv
XHIGH vdd vss ref clkhigh refdiv
CLOW  clklow  0 25f
CHIGH clkhigh 0 25f
.ic v(xlow.slv)=0 v(xlow.mast)={vdd} v(xhigh.slv)={vdd} v(xhigh.mast)=0

.control
tran $&gate_step 70n 0 $&gate_step uic
let half = v(vdd)[1]/2

* start states
meas tran low_start  find v(clklow)  at=0.5n
meas tran high_start find v(clkhigh) at=0.5n

* frequency and duty
meas tran clk_rise when v(clklow)=$&half rise=3
meas tran clk_fall when v(clklow)=$&half fall=1 from=$&clk_rise
meas tran clk_next when v(clklow)=$&half rise=1 from=$&clk_fall
let clk75_mhz = 1e-6/(clk_next - clk_rise)
let duty_pct = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
meas tran high_rise when v(clkhigh)=$&half rise=3
meas tran high_next when v(clkhigh)=$&half rise=4
let clk75_from_high_mhz = 1e-6/(high_next - high_rise)

* REF rise against the nearest CLK75 edges
meas tran ref_in  when v(ref)=$&half rise=1 from=$&clk_rise
meas tran ref_out when v(ref)=$&half rise=1 from=$&clk_fall
let rise_to_ref_ns = 1e9*(ref_in - clk_rise)
let ref_to_fall_ns = 1e9*(clk_fall - ref_in)
let fall_to_ref_ns = 1e9*(ref_out - clk_fall)
let ref_to_rise_ns = 1e9*(clk_next - ref_out)
let ref_margin_ns = min(min(rise_to_ref_ns, ref_to_fall_ns), min(fall_to_ref_ns, ref_to_rise_ns))
meas tran i_avg avg i(vdd) from=20n to=60n
let supply_current_ua = -0.5e6*i_avg
print low_start high_start clk75_mhz duty_pct clk75_from_high_mhz rise_to_ref_ns ref_to_fall_ns fall_to_ref_ns ref_to_rise_ns ref_margin_ns supply_current_ua
.endc
.end
