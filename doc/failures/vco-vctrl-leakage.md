# vco: start-up current out of the VCTRL pin

## 1 Design

The varactor of the oscillator is split into three groups of sg13_lv_nmos (rfmode=1) with source and drain on
VCTRL. The low group takes its gates directly from TP and TN. The middle and high groups are AC coupled through
cap_cmim and biased through rppd from a divider at about 0.71 VDD (vmid) and 0.97 VDD (vhigh). Once the
oscillation has settled, the only DC path into VCTRL is gate tunnelling and junction leakage.

## 2 Failure

In the whole-loop run VCTRL sat 6 to 8 mV above VCP across the 5 kohm R2, so about 1.3 uA left the VCTRL pin
while the oscillator ran (tt, band 4, VCTRL near 0.48 V). The pump would have to cancel about 9 fC every
reference cycle, which is beyond the range of the trim DAC.

## 3 Cause

The current is not gate tunnelling. A DC sweep of one varactor group at tt with the gate at 1.16 V gives 1.1 nA
at VCTRL = 0.25 V and 0.1 nA at 0.55 V. A scratch deck with series probes on every varactor gate showed that
the current came from the AC coupled groups and decayed with a time constant of about 10 ns after start-up.
The nonlinear varactor rectifies the swing, so the mean voltage of the coupled gate nodes (vmp, vmn, vhp,
vhn) shifts while the amplitude builds up. The nodes then recover through 10 kohm bias resistors and the
divider, whose vmid node had a source resistance near 9 kohm. The recovery current flows through the varactor
gates into VCTRL. A run that starts the oscillator from initial conditions and spans only a few reference
cycles therefore sees it as a DC offset.

## 4 Fix

The four gate bias resistors were shortened from 10 kohm to 4 kohm (l = 8 um) and the divider was made four
times wider (w = 2 um, XMB w = 4 um). This lowers the vmid source resistance to about 2.3 kohm and the gate
recovery time constant to a few ns. The divider now draws about 110 uA instead of 27 uA. The extra resistive
load on the tank lowers the smallest tank swing at slow from 596 to 555 mV peak to peak.

## 5 Runs

The VCTRL pin current was measured with VCTRL held by an ideal source, band 4, averaged over whole tank
cycles. The table gives the current into the pin in nA, before and after the fix. The settled figure spans 200
cycles from 16 ns (benches/blocks/vco.sp, printed by tuning.py as leak_p0_na to leak_p2_na and
vctrl_leak_na). The early figure spans 50 cycles from 8 ns. The averages carry about 30 nA of numerical
noise.

| Corner | VCTRL (V) | Settled before | Settled after | Early before | Early after |
|--------|-----------|----------------|---------------|--------------|-------------|
| tt     | 0.25      | -343           | 9             | -1257        | -401        |
| tt     | 0.55      | -212           | 13            | -1013        | -357        |
| tt     | 0.85      | -96            | 15            | -506         | -128        |
| slow   | 0.25      | -169           | 4             | -638         | -229        |
| slow   | 0.55      | -128           | 7             | -573         | -116        |
| slow   | 0.85      | -71            | 4             | -329         | -67         |
| fast   | 0.25      | -389           | 31            | -1525        | -499        |
| fast   | 0.55      | -233           | 38            | -1276        | -240        |
| fast   | 0.85      | -135           | 6             | -754         | -63         |

Note that the early figure is still up to 0.5 uA after the fix, because the tail mirror and the tank amplitude
keep settling until about 20 ns. A closed-loop run that starts the oscillator from initial conditions will
therefore still see a decaying VCTRL offset over its first few reference cycles. The tuning figures of
tuning.py moved little. At tt the band step is at most 73.5 MHz, the span at least 144 MHz, the overlap at
least 56 % and the Kvco of the bands in use 191 to 318 MHz/V. The VCTRL load is now 517 to 1014 fF at tt
(484 to 1058 fF over the corners).

## 6 After the band-switched varactor

The tt run of benches/blocks/tuning.py on the band-switched varactor gave a settled VCTRL pin current of -14,
36 and -15 nA at 0.25, 0.55 and 0.85 V (band 4). The early figure was not measured again.
