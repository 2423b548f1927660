bias start-up from an EN step and from a supply ramp
* ----------------------------------------------------------------------------
* bias.sp  Bias start-up at the corner for the model bench
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include @DRIVER@
@OPTION@

* receiving diode loads
.subckt load PIN VDD
XM PIN PIN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends load

* ----------------------------------------------------------------------------
* EN steps at full supply: up at 50 ns, down at 1000 ns, up again at 1100 ns
* ----------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VLOAD VLOAD 0 {vdd}
VSTEP STEP  0 PWL(0 0 50n 0 50.05n {vdd} 1000n {vdd} 1000.05n 0 1100n 0 1100.05n {vdd})
XDRV  VDD 0 STEP EN driver
XBIAS VDD 0 EN O1 O2 O3 O4 O5 O6 O7 O8 bias
VM1 VLOAD L1 0
VM2 VLOAD L2 0
VM3 VLOAD L3 0
VM4 VLOAD L4 0
VM5 VLOAD L5 0
VM6 VLOAD L6 0
VM7 VLOAD L7 0
VM8 VLOAD L8 0
XL1 O1 L1 load
XL2 O2 L2 load
XL3 O3 L3 load
XL4 O4 L4 load
XL5 O5 L5 load
XL6 O6 L6 load
XL7 O7 L7 load
XL8 O8 L8 load

* ----------------------------------------------------------------------------
* Supply ramp over 1 us with EN tied to the supply
* ----------------------------------------------------------------------------
VRAMP VDDR 0 PWL(0 0 1u {vdd})
XBIASR VDDR 0 VDDR R1 R2 R3 R4 R5 R6 R7 R8 bias
VR1 VDDR LR1 0
VR2 VDDR LR2 0
VR3 VDDR LR3 0
VR4 VDDR LR4 0
VR5 VDDR LR5 0
VR6 VDDR LR6 0
VR7 VDDR LR7 0
VR8 VDDR LR8 0
XLR1 R1 LR1 load
XLR2 R2 LR2 load
XLR3 R3 LR3 load
XLR4 R4 LR4 load
XLR5 R5 LR5 load
XLR6 R6 LR6 load
XLR7 R7 LR7 load
XLR8 R8 LR8 load

.save i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vr7) i(vr8)
.control
set num_threads=1
@TRAN@
wrdata bias.dat i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vr1) i(vr2) i(vr3) i(vr4) i(vr5) i(vr6) i(vr7) i(vr8)
.endc
.end
