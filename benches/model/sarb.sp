arbiter decision at one skew for the model bench
* ----------------------------------------------------------------------------
* sarb.sp  Arbiter decision with UP leading DN by a set skew
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include @DRIVER@
@OPTION@

VDRV vdrv 0 {vdd}
VDUT vdut 0 {vdd}

* armed edges at 4 ns, DN later than UP by the skew
VUP  upsrc  0 pulse(0 {vdd} 4n 20p 20p 120p 6.6667n)
VDN  dnsrc  0 pulse(0 {vdd} {4n+@SKEW@} 20p 20p 120p 6.6667n)
VCK  clksrc 0 pulse(0 {vdd} 1n 20p 20p 6.6467n 13.3333n)
XDUP vdrv 0 upsrc  upd  driver
XDDN vdrv 0 dnsrc  dnd  driver
XDCK vdrv 0 clksrc clk  driver
CWUP upd 0 10f
CWDN dnd 0 10f
RWUP upd up 1
RWDN dnd dn 1

XDUT vdut 0 clk up dn arb sarb
CARB arb 0 10f

* The latch powers up undefined, so ARB is forced to the opposite of the
* expected decision while CLK is low. A missed decision then reads as wrong.
IPRE arb 0 pulse(0 @PRESET@ 0.2n 10p 10p 0.2n 100n)

.save v(arb) v(vdut)
.control
set num_threads=1
@TRAN@
let last = length(time) - 1
let arb_level = v(arb)[last]/v(vdut)[last]
print arb_level
.endc
.end
