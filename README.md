# PetiteSpurSynth

PetiteSpurSynth is a 4.8 GHz integer-N charge-pump PLL on IHP SG13G2 1.2 V CMOS, the sampling
clock of a high-speed ADC. It multiplies a 150 MHz reference by 32 with a 2 MHz loop, over a
1.2 V +-5 % supply and -40 to 125 C. The pump's UP/DN mismatch, which sets the reference spur,
is trimmed in the background: a StrongARM arbiter reads which of UP and DN rose first, and the
trim logic steps a 4-bit current DAC on the UP source until the static phase error averages
zero. In fallback the DAC holds mid code.

## 1 Block diagram

```
REF ──┬──► pfd ──UP,DN──► cp ◄── dac ──VCP──► lpf ──VCTRL──► vco + coil ──TP,TN──► outbuf ──► ADC load
      │     ▲                                      │                  │
      │     └─FB── tspc_div4 ◄── cml2cmos ◄── cml_div2 x3 ◄───────────┘
      ├──► refdiv ──CLK75──► sarb (UP, DN) ──ARB──┐      wcomp (VCTRL) ──WHI, WLO──┐
      ├──► lockwin (REF, FB, UP, DN) ──INWIN, REFOK──┤                               │
      │                                            ▼                               ▼
      │                       trim logic at 75 MHz (rtl/trim.sv) ──DAC[3:0]──► dac
      bias ──► 20 uA references to every block
```

Every analog block is a hand-written SPICE subcircuit in analog/ on sg13_lv devices, rppd and
cap_cmim. analog/pll.spice connects them with the block-to-block wire loads. The coil is a pi
model and is never drawn. The varactor is an inversion-mode sg13_lv_nmos with rfmode=1 in
place of the specification's accumulation varactor, because the kit's svaricap stops a
transient above 50 C. The accumulation varactor stays an open item in signoff/pending.

## 2 Results

The figures below come from the sign-off runs of the whole configuration (`make signoff`,
run by .ci/run on a clean clone on 2026-12-20). Every analog block is simulated as its
schematic (sg13_lv devices, rppd and cap_cmim, with junction areas and marked wire loads); no
block is drawn yet, so no figure is extracted. The loop rows are listed in the following table.

| Row | Figure | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|---|
| loop_lock | lock.lock_us | at most 30 us | not held in 0.9 us | | | pending | lock: whole transistor loop, trim acting |
| power | lock.power_mw | at most 35 mW | 12.2 (last 64 cycles) | | | pending | lock: all analog blocks, ADC load |
| lock_corners | settle.lock_us | at most 30 us | 0.853 | 0.907 | 0.720 | met | settle: transistor pump side, fitted oscillator |
| cycles_count | cycles.count_errors | 0 | 0 | 0 | 0 | met | cycles: ten REF cycles, whole transistor loop |
| cycles_sign | cycles.wrong_sign | 0 | 0 | 0 | 0 | met | cycles: ten REF cycles, whole transistor loop |

The lock run starts from the band and control voltage that model/search.py picks on the
loaded oscillator's own tuning points, with REF 264 ps ahead of FB and the DAC preset two codes
below the code where the pump's net charge at zero skew changes sign. The whole transistor
loop pulled in and held lock, but it undershot to -118 ps at 0.18 us and was still settling at
-30 ps when the 0.9 us run ended, so the bench printed no lock time and no power. The arbiter's
decisions stepped the DAC 8 7 8 7 6 during the run. The run took 65 minutes on one thread,
over the 30 minutes aimed at. The settle runs start 1 ns out, outside the lock window, and
their trim walked the DAC from its preset to code 3 at tt, code 1 at slow and code 7 at fast.
The settled code in the loop lies several codes below the zero-skew estimate, so the DAC's
range is nearly used at slow. Each of these findings stands in signoff/pending.

The first-cut blocks were measured on their own benches (benches/blocks, schematic, one run
at each corner). Their main figures are listed in the following table, and signoff/pending
lists every budget that is missed.

| Block | Figure | tt | slow | fast | Budget |
|---|---|---|---|---|---|
| vco | coverage (GHz) | 4.501 to 5.121 | 4.328 to 4.959 | 4.671 to 5.275 | 4.70 to 4.90 |
| vco | least band overlap (%) | 56.1 | 54.9 | 59.1 | at least 30 |
| vco | Kvco (MHz/V) | 191 to 318 | 173 to 356 | 223 to 326 | 220 to 285 |
| outbuf | swing at the ADC load (mV p-p) | 711 | 583 | 769 | at least 600 |
| pfd | reset pulse (ps) | 150.7 | 200.8 | 112.3 | 120 to 200 |
| dac | LSB (uA), DNL (LSB) | 3.68, 0.004 | 3.61, 0.014 | 3.72, 0.002 | 3.75, under 0.25 |
| sarb | offset (ps) | -0.09 | 0.22 | -0.09 | within 3 |
| bias | each output (uA) | 19.65 | 21.08 | 21.94 | 20 +-20 % |
| wcomp | WHI and WLO trips (mV) | 867 and 243 | 871 and 244 | 846 and 244 | 850 and 250 within 25 |
| lockwin | window (ns) | 0.475 | 0.625 | 0.375 | 0.35 to 0.65 |
| divider | ratio from 2.8 to 6.4 GHz | 32 | 32 | 32 | 32 |

The swap study (doc/swap.rst) closed the loop on behavioural fixtures first and then put the
blocks in transistors one at a time. Design failures met on the way are kept in doc/failures,
and doc/design_review.rst tracks every review finding. Every other row of the specification
(oscillator range and swing, spurs and static phase error after trim, the phase-domain model,
the step comparison, the logic bench and its flow), the layout of the PFD, pump and DAC, and
the four planted faults are not built yet and stand in signoff/pending, which .ci/run prints.

## 3 Use

The project needs ngspice 45, Icarus Verilog, Python 3.11, make, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS`
is signed off; `SIGNOFF OPEN` means every failing item stands in signoff/pending. The Python
packages numpy, scipy, matplotlib and pytest are installed into build/python by the first
command that needs them.

The main job, the sign-off of every bench at every corner:

    make signoff

The tests of the project's own code (measurements, band search, trim rule against the RTL):

    make test

Other targets run one bench while designing (`make lock`, `make cycles CORNER=slow`,
`make settle CORNER=fast`), every block bench at one corner (`make blocks CORNER=slow`) and
the swap study from the behavioural loop to transistors (`make swap`). CI runs .ci/run, which
checks the tools, runs both commands and prints signoff/pending.

## 4 Layout of the repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| analog/ | leaf cells and the top level analog/pll.spice |
| rtl/ | trim logic and its d_cosim wrapper |
| model/ | measurements, band search, trim rule in Python |
| benches/ | loop benches (lock, cycles, settle, swap), block benches in benches/blocks, bench fixtures |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, test inputs the project writes in tests/cases |
| doc/ | design review table, notes on design failures |
