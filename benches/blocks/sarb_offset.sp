Arbiter input offset by bisection on the UP to DN skew
* ----------------------------------------------------------------------------
* sarb_offset.sp  Arbiter offset, one mismatch sample
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include solver.spice

.param vd={vdd}

* ----------------------------------------------------------------------------
* Fixtures
* ----------------------------------------------------------------------------
* mm_ok=0 keeps the kit's mismatch out of the bench drivers, so the offset is
* the arbiter's own.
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

* CLK arms the arbiter 0.5 ns before the edges, which last about one T_D
VUP  upsrc  0 pulse(0 {vd} 1n 20p 20p 150p 6.6667n)
VDN  dnsrc  0 pulse(0 {vd} 1n 20p 20p 150p 6.6667n)
VCK  clksrc 0 pulse(0 {vd} 0.5n 20p 20p 3n 13.3333n)

XDUP vdrv 0 upsrc  up  driver
XDDN vdrv 0 dnsrc  dn  driver
XDCK vdrv 0 clksrc clk driver

CWUP up  0 10f ; top-level wire
CWDN dn  0 10f
XDUT vdut 0 clk up dn arb sarb
CARB arb 0 10f ; synchroniser input

* ARB preset
* The latch powers up undefined, so ARB is pulled low until 0.4 ns. A missed
* decision then reads as DN first.
IPRE arb 0 pulse(0 1m 0.2n 10p 10p 0.2n 100n)

* ----------------------------------------------------------------------------
* Bisection
* ----------------------------------------------------------------------------
.control
setplot new
set results = $curplot
op
let vhalf = v(vdrv)/2
let vfull = v(vdrv)
set vhalf = "$&vhalf"
set vfull = "$&vfull"
destroy $curplot
setplot $results

* Positive skew means UP leads, and ARB is read 0.8 ns after the edges. Both
* ends of the bracket must decide their own way, with ARB preset the other
* way, before any bisection step counts.
let lower = -12
let upper = 12
let bracket = 1
foreach skew -12 12
  let tdn = 1n + $skew*1p
  alter @vdn[pulse] = [ 0 $vfull $&tdn 20p 20p 150p 6.6667n ]
  if $skew lt 0
    alter @ipre[pulse] = [ 0 -1m 0.2n 10p 10p 0.2n 100n ]
  else
    alter @ipre[pulse] = [ 0 1m 0.2n 10p 10p 0.2n 100n ]
  end
  tran $&arbiter_step 1.8137n 0 $&arbiter_step
  let level = v(arb)[length(time) - 1] gt $vhalf
  set level = "$&level"
  destroy $curplot
  setplot $results
  if $skew lt 0
    if $level = 1
      let bracket = 0
    end
  else
    if $level = 0
      let bracket = 0
    end
  end
end

* ARB preset low, so an undecided run counts as DN first
alter @ipre[pulse] = [ 0 1m 0.2n 10p 10p 0.2n 100n ]
set count = 0
while $count lt 8
  let middle = (lower + upper)/2
  let tdn = 1n + middle*1p
  alter @vdn[pulse] = [ 0 $vfull $&tdn 20p 20p 150p 6.6667n ]
  tran $&arbiter_step 1.8137n 0 $&arbiter_step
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

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let offset_ps = (lower + upper)/2
let bracket_ok = bracket
print offset_ps bracket_ok
.endc
.end
