* sarb block testbench
* ----------------------------------------------------------------------------
* sarb.sp  Arbiter offset, decision time, input charge
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice

.include solver.spice
.param vd={vdd}

* ----------------------------------------------------------------------------
* Fixtures
* ----------------------------------------------------------------------------
.subckt driver VDD VSS A Y
XP1 n A VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 mm_ok=0
XN1 n A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 mm_ok=0
XP2 Y n VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 m=1 mm_ok=0
XN2 Y n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 mm_ok=0
.ends driver

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VDRV vdrv   0 {vd}
VDUT vdut   0 {vd}

* armed edges at 4 ns, unarmed ones 6.667 ns later
VUP  upsrc  0 pulse(0 {vd} 4n 20p 20p 120p 6.6667n)
VDN  dnsrc  0 pulse(0 {vd} 4n 20p 20p 120p 6.6667n)
VCK  clksrc 0 pulse(0 {vd} 1n 20p 20p 6.6467n 13.3333n)

XDUP vdrv 0 upsrc  upd  driver
XDDN vdrv 0 dnsrc  dnd  driver
XDCK vdrv 0 clksrc clkd driver

* top-level wire, then pin current monitors
CWUP upd  0 10f
CWDN dnd  0 10f
VMUP upd  up  0
VMDN dnd  dn  0
VMCK clkd clk 0

XDUT vdut 0 clk up dn arb sarb

* synchroniser input
CARB arb 0 10f

* ARB preset
* The latch powers up undefined, so ARB is forced while CLK is low to the
* opposite of the expected decision. A missed decision then reads as wrong.
IPRE arb 0 pulse(0 1m 0.2n 10p 10p 0.2n 100n)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
setplot new
set results = $curplot
op
let vsup = v(vdrv)
let vhalf = v(vdrv)/2
set vsup = "$&vsup"
let vlow = 0.2*vsup
let vhigh = 0.8*vsup
set vhalf = "$&vhalf"
set vlow = "$&vlow"
set vhigh = "$&vhigh"
destroy $curplot
setplot $results

* ----------------------------------------------------------------------------
* Skew sweep
* ----------------------------------------------------------------------------
* Positive skew means UP leads DN. ARB is read 1 ns after the edges.
* Stop times sit off the 0.5 ps step grid, because a stop time on the grid
* ended some mismatch runs with a timestep-too-small error on the last step.
let arbs = vector(21)
let decided = vector(21)
let droop = vector(21)
let decision = vector(2)
set index = 0
foreach skew -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10
  let tdn = 4n + $skew*1p
  alter @vdn[pulse] = [ 0 $vsup $&tdn 20p 20p 120p 6.6667n ]
  if $skew lt 0
    alter @ipre[pulse] = [ 0 -1m 0.2n 10p 10p 0.2n 100n ]
  else
    alter @ipre[pulse] = [ 0 1m 0.2n 10p 10p 0.2n 100n ]
  end
  tran $&arbiter_step 5.0137n 0 $&arbiter_step
  let last = length(time) - 1
  let level = v(arb)[last] gt $vhalf
  let split = abs(v(xdut.su)[last] - v(xdut.sd)[last]) gt $vhalf
  meas tran sustart find v(xdut.su) at=1.3n
  meas tran sumin min v(xdut.su) from=1.3n to=4n
  meas tran sdmin min v(xdut.sd) from=1.3n to=4n
  let lowest = sustart - (sumin + sdmin - abs(sumin - sdmin))/2
  set level = "$&level"
  set split = "$&split"
  set lowest = "$&lowest"
  set tdecide = 1
  if $skew = 1
    if $level = 1
      meas tran tdecide trig v(up) val=$vhalf rise=1 targ v(arb) val=$vhalf rise=1
      set tdecide = "$&tdecide"
    end
  end
  if $skew = -1
    if $level = 0
      meas tran tdecide trig v(dn) val=$vhalf rise=1 targ v(arb) val=$vhalf fall=1
      set tdecide = "$&tdecide"
    end
  end
  destroy $curplot
  setplot $results
  let arbs[$index] = $level
  let decided[$index] = $split
  let droop[$index] = $lowest
  if $skew = 1
    let decision[0] = $tdecide
  end
  if $skew = -1
    let decision[1] = $tdecide
  end
  let next = $index + 1
  set index = "$&next"
end

* flip point and monotonic check
let flips = 0
let low = -10
let step = 0
while step lt 20
  if arbs[step] ne arbs[step + 1]
    let flips = flips + 1
  end
  if arbs[step + 1] eq 0
    let low = step - 9
  end
  let step = step + 1
end
let monotonic = (flips eq 1) and (arbs[0] eq 0) and (arbs[20] eq 1)

* bisection between the bracketing skews
let lower = low
let upper = low + 1
set count = 0
while $count lt 4
  let middle = (lower + upper)/2
  let tdn = 4n + middle*1p
  alter @vdn[pulse] = [ 0 $vsup $&tdn 20p 20p 120p 6.6667n ]
  alter @ipre[pulse] = [ 0 1m 0.2n 10p 10p 0.2n 100n ]
  tran $&arbiter_step 5.0137n 0 $&arbiter_step
  let level = v(arb)[length(time) - 1] gt $vhalf
  set level = "$&level"
  destroy $curplot
  setplot $results
  if $level = 1
    let upper = middle
  else
    let lower = middle
  end
  let next = $count + 1
  set count = "$&next"
end
let offset = (lower + upper)/2

* ----------------------------------------------------------------------------
* Armed and unarmed cycle
* ----------------------------------------------------------------------------
* One CLK period at +1 ps skew. The rising-edge charge is integrated from
* 80 ps before the pin crosses half supply to 40 ps before its falling edge.
let tdn = 4n + 1p
alter @vdn[pulse] = [ 0 $vsup $&tdn 20p 20p 120p 6.6667n ]
alter @ipre[pulse] = [ 0 1m 0.2n 10p 10p 0.2n 100n ]
tran $&arbiter_step 14.5137n 0 $&arbiter_step
meas tran tu1r when v(up)=$vhalf rise=1
meas tran tu1f when v(up)=$vhalf fall=1
meas tran tu2r when v(up)=$vhalf rise=2
meas tran tu2f when v(up)=$vhalf fall=2
meas tran td1r when v(dn)=$vhalf rise=1
meas tran td1f when v(dn)=$vhalf fall=1
meas tran td2r when v(dn)=$vhalf rise=2
meas tran td2f when v(dn)=$vhalf fall=2
let w0 = tu1r - 80p
let w1 = tu1f - 40p
let w2 = tu2r - 80p
let w3 = tu2f - 40p
let w4 = td1r - 80p
let w5 = td1f - 40p
let w6 = td2r - 80p
let w7 = td2f - 40p
let w8 = tu2f + 100p
set w0 = "$&w0"
set w1 = "$&w1"
set w2 = "$&w2"
set w3 = "$&w3"
set w4 = "$&w4"
set w5 = "$&w5"
set w6 = "$&w6"
set w7 = "$&w7"
set w8 = "$&w8"
meas tran qua integ i(vmup) from=$w0 to=$w1
meas tran quu integ i(vmup) from=$w2 to=$w3
meas tran qda integ i(vmdn) from=$w4 to=$w5
meas tran qdu integ i(vmdn) from=$w6 to=$w7
meas tran qck integ i(vmck) from=0.9n to=1.4n
meas tran iavg avg i(vdut) from=1n to=14.3333n
meas tran sumin min v(xdut.su) from=$w2 to=$w8
meas tran sdmin min v(xdut.sd) from=$w2 to=$w8
meas tran trise trig v(up) val=$vlow rise=1 targ v(up) val=$vhigh rise=1
meas tran width trig v(up) val=$vhalf rise=1 targ v(up) val=$vhalf fall=1
let f0 = qua*1e15
let f1 = quu*1e15
let f2 = qda*1e15
let f3 = qdu*1e15
let f4 = qck/$vsup*1e15
let f5 = -iavg*1e6
let f6 = ($vsup - (sumin + sdmin - abs(sumin - sdmin))/2)*1e3
let f7 = v(arb)[length(time) - 1] gt $vhalf
let f8 = trise*1e12
let f9 = width*1e12
let f10 = (qua + qda)/2/$vsup*1e15
set f0 = "$&f0"
set f1 = "$&f1"
set f2 = "$&f2"
set f3 = "$&f3"
set f4 = "$&f4"
set f5 = "$&f5"
set f6 = "$&f6"
set f7 = "$&f7"
set f8 = "$&f8"
set f9 = "$&f9"
set f10 = "$&f10"
destroy $curplot
setplot $results

* ----------------------------------------------------------------------------
* Longest armed wait
* ----------------------------------------------------------------------------
* CLK high is stretched so the edges come 6.667 ns after it rises.
alter @vck[pulse] = [ 0 $vsup 1n 20p 20p 7.5n 13.3333n ]
let wait = vector(3)
let wait[2] = -1e3
set index = 0
foreach skew 1 -1
  let tup = 1n + 6.6667n
  let tdn = tup + $skew*1p
  alter @vup[pulse] = [ 0 $vsup $&tup 20p 20p 120p 13.3333n ]
  alter @vdn[pulse] = [ 0 $vsup $&tdn 20p 20p 120p 13.3333n ]
  if $skew lt 0
    alter @ipre[pulse] = [ 0 -1m 0.2n 10p 10p 0.2n 100n ]
  else
    alter @ipre[pulse] = [ 0 1m 0.2n 10p 10p 0.2n 100n ]
  end
  tran $&arbiter_step 8.7137n 0 $&arbiter_step
  meas tran sustart find v(xdut.su) at=1.3n
  meas tran sumin min v(xdut.su) from=1.3n to=7.65n
  meas tran sdmin min v(xdut.sd) from=1.3n to=7.65n
  let lowest = (sustart - (sumin + sdmin - abs(sumin - sdmin))/2)*1e3
  let level = v(arb)[length(time) - 1] gt $vhalf
  set lowest = "$&lowest"
  set level = "$&level"
  destroy $curplot
  setplot $results
  let wait[$index] = $level
  let wait[2] = (wait[2] + $lowest + abs(wait[2] - $lowest))/2
  let next = $index + 1
  set index = "$&next"
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let offset_ps = offset
let sweep_monotonic = monotonic
* the zero-skew run is a tie and may stay undecided
let decided[10] = 1
let sweep_undecided = 21 - 21*mean(decided)
let arb_at_plus2ps = arbs[12]
let arb_at_minus2ps = arbs[8]
let decision_plus1ps_ps = decision[0]*1e12
let decision_minus1ps_ps = decision[1]*1e12
let q_up_armed_fc = $f0
let q_up_unarmed_fc = $f1
let q_dn_armed_fc = $f2
let q_dn_unarmed_fc = $f3
let c_in_ff = $f10
let c_clk_ff = $f4
let supply_ua = $f5
let unarmed_dip_mv = $f6
let arb_hold = $f7
let edge_ps = $f8
let pulse_ps = $f9
let droop_3ns_mv = vecmax(droop)*1e3
let droop_longwait_mv = wait[2]
let arb_longwait_plus1ps = wait[0]
let arb_longwait_minus1ps = wait[1]
print arbs decided
print offset_ps sweep_monotonic sweep_undecided arb_at_plus2ps arb_at_minus2ps
print decision_plus1ps_ps decision_minus1ps_ps
print q_up_armed_fc q_up_unarmed_fc q_dn_armed_fc q_dn_unarmed_fc c_in_ff c_clk_ff
print supply_ua unarmed_dip_mv arb_hold edge_ps pulse_ps
print droop_3ns_mv droop_longwait_mv arb_longwait_plus1ps arb_longwait_minus1ps
.endc
.end
