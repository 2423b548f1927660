bias block testbench
* ----------------------------------------------------------------------------
* bias.sp  Bias start-up, output currents and supply current
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include solver.spice

* receiving diode loads
.subckt load PIN VDD
XM PIN PIN VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 m=1
.ends load

* enable driver
.subckt driver IN OUT VDD VSS
XP1 MID IN  VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN1 MID IN  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XP2 OUT MID VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XN2 OUT MID VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends driver

* ----------------------------------------------------------------------------
* EN steps at full supply
* ----------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VLOAD VLOAD 0 {vdd}
VSTEP STEP  0 PWL(0 0 100n 0 100.1n {vdd} 1500n {vdd} 1500.1n 0 1600n 0 1600.1n {vdd})
XDRV  STEP EN VLOAD 0 driver
XBIAS VDD 0 EN O1 O2 O3 O4 O5 O6 O7 O8 bias
VMCP   VLOAD L1 0
VMVCO  VLOAD L2 0
VMDIV1 VLOAD L3 0
VMDIV2 VLOAD L4 0
VMDIV3 VLOAD L5 0
VMC2C  VLOAD L6 0
VMBUF  VLOAD L7 0
VMCMP  VLOAD L8 0
XL1    O1    L1 load
XL2    O2    L2 load
XL3    O3    L3 load
XL4    O4    L4 load
XL5    O5    L5 load
XL6    O6    L6 load
XL7    O7    L7 load
XL8    O8    L8 load

* ----------------------------------------------------------------------------
* Supply ramp with EN tied high
* ----------------------------------------------------------------------------
VRAMP VDDR 0 PWL(0 0 1u {vdd})
XBIASR VDDR 0 VDDR R1 R2 R3 R4 R5 R6 R7 R8 bias
VR8 VDDR LR8 0
XLR1 R1 VDDR load
XLR2 R2 VDDR load
XLR3 R3 VDDR load
XLR4 R4 VDDR load
XLR5 R5 VDDR load
XLR6 R6 VDDR load
XLR7 R7 VDDR load
XLR8 R8 LR8 load

* ----------------------------------------------------------------------------
* Leakage with EN low
* ----------------------------------------------------------------------------
VDDL VDDL 0 {vdd}
XBIASL VDDL 0 0 K1 K2 K3 K4 K5 K6 K7 K8 bias
VMK1 VDDL LK1 0
XLK1 K1 LK1 load
XLK2 K2 VDDL load
XLK3 K3 VDDL load
XLK4 K4 VDDL load
XLK5 K5 VDDL load
XLK6 K6 VDDL load
XLK7 K7 VDDL load
XLK8 K8 VDDL load

* ----------------------------------------------------------------------------
* Output compliance
* ----------------------------------------------------------------------------
VDDC  VDDC 0 {vdd}
VOUTC OC   0 0.5
XBIASC VDDC 0 VDDC C1 C2 C3 C4 C5 C6 C7 OC bias
XLC1 C1 VDDC load
XLC2 C2 VDDC load
XLC3 C3 VDDC load
XLC4 C4 VDDC load
XLC5 C5 VDDC load
XLC6 C6 VDDC load
XLC7 C7 VDDC load

.control
* output compliance
op
let vhigh = v(VDD) - 0.3
let i_low_ua = -i(VOUTC)*1e6
print i_low_ua
alter VOUTC dc = $&vhigh
op
let i_high_ua = -i(VOUTC)*1e6
print i_high_ua
let idd_off_na  = -i(VDDL)*1e9
let iout_off_na = i(VMK1)*1e9
print idd_off_na iout_off_na

tran $&ramp_step 3000n 0 $&ramp_step

* final currents and settling
let first_rise  = 100n
let second_rise = 1600n
let window1 = (time gt 1400n) * (time lt 1500n)
let window2 = (time gt 2900n) * (time lt 3000n)
let out_min = 1e9
let out_max = 0
let out_sum = 0
let first_min = 1e9
let start_worst = 0
let start_second = 0
foreach name cp vco div1 div2 div3 c2c buf cmp
  let icur = i(VM{$name})
  let final1 = mean(icur*window1)/mean(window1)
  let final2 = mean(icur*window2)/mean(window2)
  let bad1 = (abs(icur - final1) gt 0.05*final1) * (time gt first_rise) * (time lt 1500n)
  let bad2 = (abs(icur - final2) gt 0.05*final2) * (time gt second_rise) * (time lt 3000n)
  let settle1 = vecmax(time*bad1) - first_rise
  let settle2 = vecmax(time*bad2) - second_rise
  let iua = final2*1e6
  let i_{$name}_ua = iua
  let out_sum = out_sum + iua
  if settle1 gt start_worst
    let start_worst = settle1
  end
  if settle2 gt start_second
    let start_second = settle2
  end
  if iua lt out_min
    let out_min = iua
  end
  if iua gt out_max
    let out_max = iua
  end
  if final1*1e6 lt first_min
    let first_min = final1*1e6
  end
end
let first_start_ns  = start_worst*1e9
let second_start_ns = start_second*1e9
let start_ns = first_start_ns
if second_start_ns gt start_ns
  let start_ns = second_start_ns
end
let i_out_min_ua = out_min
let i_out_max_ua = out_max

* reference voltage
let vref_mv = mean(v(xbias.vref)*window2)/mean(window2)*1e3

* supply current
let idd_ua = -mean(i(VDD)*window2)/mean(window2)*1e6
let idd_total_ua = idd_ua + out_sum

* supply ramp start
let iramp = i(VR8)
let ramp_final = mean(iramp*window2)/mean(window2)
let ramp_bad = abs(iramp - ramp_final) gt 0.05*ramp_final
let ramp_start_ns = vecmax(time*ramp_bad)*1e9
let ramp_out_ua = ramp_final*1e6

* A cell left in its zero-current state settles at once on a few picoamps, so
* it would pass the start rows. Below a microamp the deck prints no figure.
let dead_ua = 1
if (out_min lt dead_ua) or (first_min lt dead_ua) or (ramp_out_ua lt dead_ua)
  echo "Error: the bias did not start, least output $&first_min uA after the first EN rise, $&out_min uA after the second and $&ramp_out_ua uA after the supply ramp"
else
  foreach name cp vco div1 div2 div3 c2c buf cmp
    print i_{$name}_ua
  end
  print first_start_ns second_start_ns start_ns i_out_min_ua i_out_max_ua idd_ua idd_total_ua
  print ramp_start_ns ramp_out_ua vref_mv
end
.endc
.end
