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

The figures below come from the sign-off run of the whole configuration (`make signoff`, run
by .ci/run on a clean clone on 2026-12-20) unless a row names another run. Every analog block
is simulated as its schematic (sg13_lv devices, rppd and cap_cmim, with junction areas and
marked wire loads). No block is drawn yet, so no figure is extracted. The loop rows are listed
in the following table.

| Row | Figure | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|---|
| loop_lock | lock.lock_us | at most 30 us | 0.227 | | | met | lock: whole transistor loop, trim acting |
| power | lock.power_mw | at most 35 mW | 12.21 (last 64 cycles) | | | met | lock: all analog blocks, ADC load |
| lock_corners | settle.lock_us | at most 30 us | 0.793 | 0.913 | 0.673 | met | settle: transistor pump side, fitted oscillator |
| cycles_count | cycles.count_errors | 0 | 0 | 0 | 0 | met | cycles: ten REF cycles, whole transistor loop |
| cycles_sign | cycles.wrong_sign | 0 | 0 | 0 | 0 | met | cycles: ten REF cycles, whole transistor loop |

The lock run takes band 4 from the search on the loaded oscillator's tuning points. Two free
runs of the whole deck, with the trim logic held in reset, place the lock voltage at 0.5085 V,
and the filter starts 12.4 mV below it, the offset at which the phase-domain model
(model/phase_domain.py, filter fitted at the corner, 1241 fF of measured VCTRL load) leaves no
slow mode. REF starts 276 ps ahead of FB. The loop undershot to -55.5 ps and settled on
-31.4 ps, the static error at the pins, while the model with the same start reaches -11.1 ps
and locks at 0.160 us around zero. The trim loaded its preset code 11 and stepped 11 12 11.
The closed run's first cycles ran 6.2 ppm from its preset run, no d_cosim reversal was seen,
and the bench took 2551 s on one thread, over the 30 minutes aimed at (lock-runtime in
signoff/pending). At tt the model gives 53.1 deg and 2.12 MHz at the lock point.

The settle runs start 1 ns out, outside the lock window, with the DAC two codes below the
zero-skew code. Their trim stepped 7 6 5 6 at tt, 5 4 3 2 1 0 at slow and 10 9 10 11 at fast,
so the loop's own settled code lies far from the zero-skew estimate and reaches the end of the
DAC's range at slow (trim-loop-code in signoff/pending). At slow REFOK also fell at 75 REF
edges while the loop acquired with FB ahead, although REF never stopped. The cycles runs take
each cycle's pump charge from the current law at VCP, where the pump pushed UP charge in all
ten cycles at every corner.

The first-cut blocks were measured on their own benches (benches/blocks, schematic, one run
of `make blocks` at each corner on this version of the cells). The vco and outbuf rows come
from benches/blocks/tuning.py, run on the first loop, and those cells have not changed since.
The main figures are listed in the following table, and signoff/pending lists every budget
that is missed.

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
| wcomp | WHI and WLO trips (mV) | 859 and 237 | 852 and 238 | 843 and 238 | 850 and 250 within 25 |
| lockwin | window (ns) | 0.475 | 0.625 | 0.375 | 0.35 to 0.65 |
| divider | ratio from 2.8 to 6.4 GHz | 32 | 32 | 32 | 32 |

The swap study (doc/swap.rst, run on the first loop before the shared solver setting) closed
the loop on behavioural fixtures first and then put the blocks in transistors one at a time.
Design failures met on the way are kept in doc/failures, and doc/design_review.rst tracks
every review finding. Every other row of the specification (oscillator range and swing, spurs
and static phase error after trim, the model bench, the step comparison, the logic bench and
its flow), the layout of the PFD, pump and DAC, and the four planted faults are not built yet
and stand in signoff/pending, which .ci/run prints.

## 3 Use

The project needs ngspice 45 (with OSDI and d_cosim), Icarus Verilog, Python 3.11, make, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last
line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failing item stands
in signoff/pending. .ci/run installs make and Icarus Verilog from Debian's packages when they
are missing. The Python packages numpy, scipy, matplotlib and pytest are installed into
build/python by the first command that needs them.

The main job, the sign-off of every bench at every corner:

    make signoff

The tests of the project's own code (measurements, band search, phase-domain model, trim rule
against the RTL):

    make test

Other targets run one bench while designing (`make lock`, `make cycles CORNER=slow`,
`make settle CORNER=fast`), every block bench at one corner (`make blocks CORNER=slow`) and
the swap study from the behavioural loop to transistors (`make swap`). Every loop deck takes
its transient setting from benches/solver.py and prints it. CI runs .ci/run, which checks the
tools, runs both commands and prints signoff/pending. Its last clean-clone run took 43 minutes
on 8 cores, set by the lock bench.

## 4 Layout of the repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| analog/ | leaf cells and the top level analog/pll.spice |
| rtl/ | trim logic and its d_cosim wrapper |
| model/ | measurements, band search, trim rule and the linear phase-domain model in Python |
| benches/ | loop benches (lock, cycles, settle, swap), block benches in benches/blocks, bench fixtures |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, test inputs the project writes in tests/cases |
| doc/ | design review table, notes on design failures |
