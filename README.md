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
      │     └FB tspc_div4 ◄─ cml2cmos ◄─ cml_div2_dc x2 ◄─ cml_div2 ◄─┘
      ├──► refdiv ──CLK75──► sarb (UP, DN) ──ARB──┐      wcomp (VCTRL) ──WHI, WLO──┐
      ├──► lockwin (REF, FB, UP, DN) ──INWIN, REFOK──┤                               │
      │                                            ▼                               ▼
      │        pll_ctrl at 75 MHz (rtl/pll_ctrl.sv, trim in rtl/trim.sv) ──BAND[2:0], DAC[3:0]
      bias (bandgap, V/R on rppd) ──► 20 uA references to every block
```

Every analog block is a hand-written SPICE subcircuit in analog/ on sg13_lv devices, pnpMPA,
rppd and cap_cmim. The bias cell holds a Banba bandgap voltage across rppd of the loop filter's
R1 width, so every reference current is V/R: Icp R1 and the CML swings hold over the corners
and crossings, while the currents themselves follow the rppd sheet corners (about 17 to 23 uA).
The first divider stage takes the tank through coupling capacitors with its clock common mode
from a replica of its switches, and stages 2 and 3 (cml_div2_dc) are DC coupled. analog/pll.spice connects them with the block-to-block wire loads. The coil is a pi
model and is never drawn. The varactor is an inversion-mode sg13_lv_nmos (rfmode=1, source and
drain on VCTRL, bulk on VSS) in place of the specification's accumulation varactor, because the
kit's svaricap stops a transient above 50 C (`make svaricap`). A share of the varactor is
switched with each band bit, so the gain holds across bands. The accumulation varactor stays an
open item in signoff/pending.

pll_ctrl holds the start-up sequencer, the closed-loop band search, lock and loss-of-lock
detection with REFOK, the background trim with its fallback, the register block and the
re-band rule (doc/logic.rst). The phase-domain and time-domain models in model/ take their
parameters from block runs at each corner (doc/model.rst).

## 2 Results

The figures below come from the clean-clone CI run of commit 6cdd70f (`make signoff` in
.ci/run, 2026-12-21, with the shared lock beside the clone), unless a row names another run.
Every analog block is simulated as its schematic (sg13_lv devices, rppd and cap_cmim, with
junction areas and marked wire loads). No block is drawn yet, so no figure is extracted. Model
figures come from the model bench, which measures the blocks at the corner and runs model/. The
rows of the specification are listed in the following table.

| Row | Figure | Limit | tt | slow | fast | Kind | Status |
|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 4.70 GHz | 4.483 | 4.325 | 4.634 | schematic | met |
| range_high | osc.f_high_ghz | at least 4.90 GHz | 5.132 | 4.974 | 5.268 | schematic | met |
| band_overlap | osc.overlap_min_pct | at least 30 % | 49.2 | 46.8 | 53.2 | schematic | met |
| output_swing | osc.out_swing_mvpp | at least 600 mV | 802 | 714 | 935 | schematic | met |
| spur_trim | trim.spur_trim_dbc, worst of 8 samples | at most -45 dBc | -103.6 | -102.4 | -105.7 | schematic | met |
| spur_fallback | trim.spur_fallback_dbc, worst of 8 | at most -35 dBc | -102.8 | -95.4 | -104.9 | schematic | met |
| spe_trim | trim.spe_trim_ps, range of 8 | within 20 ps | -1.8 to 6.0 | -3.3 to 9.6 | -0.6 to 4.9 | schematic | met (stretch 10 ps met) |
| spe_fallback | trim.spe_fallback_ps, range of 8 | reported | -8.5 to 0.3 | -20.5 to -7.6 | -4.9 to 2.7 | schematic | reported |
| jitter | model.jitter_ps | at most 1.5 ps | 0.337 | | | model | met |
| phase_margin | model.pm_deg | at least 50 deg | 66.7 | 69.7 | 64.9 | model | met |
| bandwidth | model.bw_mhz | 1.2 to 3.0 MHz | 1.80 | 1.78 | 1.94 | model | met |
| lock_time | model.lock_us | at most 30 us | 4.48 | 6.19 | 7.89 | model | met |
| trim_time | model.trim_us | reported | 2.13 | 2.13 | 2.13 | model | reported |
| loop_lock | lock.lock_us | at most 30 us | 0.180 | | | schematic | met |
| power | lock.power_mw | at most 35 mW | 12.30 | | | schematic | met |
| step_agreement | step.step_error_pct | at most 20 % | 4.78 | | | schematic | met |
| lock_corners | settle.lock_us | at most 30 us | 0.307 | 0.480 | fails | schematic | unmet at fast (listed) |
| cycles_count | cycles.count_errors | 0 | 0 | 0 | 0 | schematic | met |
| cycles_sign | cycles.wrong_sign | 0 | 0 | 0 | 0 | schematic | met |
| logic_bench | logic.failures | 0 | 0 | | | RTL and model | met |
| flow rows | flow.* | | | | | | not built (listed) |

Every trim sample settles inside the DAC's range at every corner (codes 4 to 8 at tt, 1 to 6 at
slow and 5 to 9 at fast), and the 75 MHz spur stays at -80.7 dBc or below in both modes. The
settle runs lock and hold INWIN over their last 64 cycles at every corner. At tt and slow the
trim holds its code there (codes 8 9 10 9 and 8 3 4 3, final errors 2.41 and 2.67 ps), but at
fast it steps 8 9 10 11 12 11 10 11 and is still stepping in the last 64 cycles, which the bench
counts as a failure (doc/failures/settle-trim-stepping.md).

The lock run takes band 4 from the search on the loaded oscillator's tuning points and starts
from a preset at 0.4176 V with REF 275.9 ps ahead of FB. Its first cycles ran 5.7 ppm from the
preset run, no d_cosim reversal was seen, and the trim loaded code 10 and stepped 8 10 11 10. The
loop locked after 0.180 us (the model from the same start gives 0.207 us) and settled on
-29.3 ps at the pins. The bench took 2092 s on one thread, over the 30 minutes aimed at
(lock-runtime in signoff/pending). The step run starts the locked loop 100.8 ps out and follows
the model (2.25 MHz and 60.7 deg with the pump's in-loop gain) within 4.78 % of the step, in
1713 s. The whole CI run took 3432 s on 8 cores (spec group 3271 s, faults 113 s) and ended
SIGNOFF OPEN, with every failing item in signoff/pending.

The project's own rows judge the blocks against the budgets of the loop plan, and are listed
in the following table.

| Row | Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| vco_startup | osc.start_swing_mvpp | at least 300 mV | 946 | 420 | 1199 | met |
| bias_current_low | bias.i_out_min_ua | at least 16 uA | 19.65 | 21.08 | 21.94 | met |
| bias_current_high | bias.i_out_max_ua | at most 24 uA | 19.65 | 21.08 | 21.94 | met |
| bias_start | bias.start_ns | at most 640 ns | 73.2 | 107.6 | 48.5 | met |
| pump_flatness | pump.current_dev_pct | at most 3 % | 6.3 | 13.9 | 7.6 | unmet (listed) |
| pump_current_up | pump.icp_up_ua | 135 to 165 uA | 140.7 | 149.6 | 158.3 | met |
| pump_current_dn | pump.icp_dn_ua | 135 to 165 uA | 141.0 | 147.3 | 160.9 | met |
| pump_mismatch | pump.mismatch_pct, 3 sigma of 8 at tt | within 3 % | -1.85 to 1.04 | | | met |
| pump_buffer_offset | pump.buffer_offset_mv, 8 samples at tt | at most 10 mV | 10.5 to 17.3 | | | unmet (listed) |
| dac_monotonic | pump.dac_reversals | 0 | 0 | 0 | 0 | met |
| dac_dnl | pump.dac_dnl_lsb | at most 0.25 LSB | 0.021 | 0.225 | 0.007 | met |
| reset_pulse | pfd.reset_pulse_ps | 120 to 200 ps | 145.0 | 194.3 | 107.8 | unmet at fast (listed) |
| arbiter_offset | sarb.offset_ps | within 3 ps | 0.05 | 0.52 | -0.05 | met |
| arbiter_random_offset | sarb.offset_ps, sigma of 8 at tt | at most 1 ps | 1.017 | | | unmet (listed) |
| lock_window_lead | model.window_lead_ns | 0.35 to 0.65 ns | 0.481 | 0.631 | 0.369 | met |
| lock_window_lag | model.window_lag_ns | 0.35 to 0.65 ns | 0.481 | 0.594 | 0.369 | met |
| vctrl_leak | leak.leak_total_na | within 100 nA | 23.1 | 4.0 | 54.1 | met |
| settle_model | settle.model_error_pct | at most 20 % | 4.96 | 11.80 | fails | unmet at fast (listed) |

The oscillator locks in band 4 at 0.427 V at tt, band 5 at 0.772 V at slow and band 2 at
0.412 V at fast (osc bench), where it loads VCTRL with 1337, 761 and 1524 fF. Its Kvco over the
bands the search can use is 239 to 288, 200 to 289 and 244 to 303 MHz/V, outside the plan's
220 to 285 MHz/V at every corner (budget-vco-kvco). The pump's Icp is centred on the bias
cell's spread, and its trim DAC steps by six source units (5 % of Icp) against the plan's 2.5 %,
because at slow the error at code 8 reaches -20.5 ps over the samples (review-dac-step). The
model bench gives a phase noise of -107.5 dBc/Hz at 1 MHz at tt (doc/plots/phase_noise.png
shows the sources from a run of the model bench's own commit, before the cells were merged),
and its jitter is an estimate from device noise that leaves out the dividers and the output
buffer.

The PFD and the arbiter keep their earlier cells. Revisions of both met their block rows on
their own benches, but moved the loop's static error or the trim's reach at slow, so rows
reset_pulse and arbiter_random_offset stand unmet after thirteen and twelve recorded attempts
(doc/failures/pfd-reset-delay.md, doc/failures/sarb-random-offset.md). The crossings, the
convergence study and the model sweep are recorded make targets, whose pages
(doc/crossings.rst, doc/convergence.rst, doc/model.rst) name the commit they ran on. Design
failures are kept in doc/failures, doc/design_review.rst tracks every review finding, and
signoff/pending lists every unmet figure and every part not built yet.

## 3 Use

The project needs ngspice 45 (with OSDI and d_cosim), Icarus Verilog, Yosys with read_slang,
Python 3.11, make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every
failing item stands in signoff/pending. .ci/run installs make and Icarus Verilog from Debian's
packages when they are missing. The Python packages numpy, scipy, matplotlib, pytest and cocotb
are installed into build/python by the first command that needs them.

The main job, the sign-off of every bench at every corner and sample:

    make signoff

The tests of the project's own code (measurements, band search, models, trim rule against the
RTL, synthesis of the logic):

    make test

Other targets run one bench while designing (`make lock`, `make settle CORNER=fast`, `make osc`,
`make pump`, `make pfd`, `make sarb`, `make bias`, `make model`, `make step`, `make trim`, `make logic`,
`make leak`, `make offset`), every block bench at one corner (`make blocks CORNER=slow`), and the
longer recorded studies: `make model-sweep` (the model at every oscillator point of every corner),
`make crossings` (each block bench at the corner crossings, doc/crossings.rst, eight decks at a
time by default, `JOBS=1` for one), `make convergence`
(the trim's zero against the solver setting, doc/convergence.rst), `make zero-skew`,
`make svaricap` and `make swap`. Every transient deck takes its setting from benches/solver.py.
CI runs .ci/run, which checks the tools, runs both commands and prints signoff/pending.

## 4 Layout of the repository

The folders are listed in the following table.

| Folder | Contents |
|---|---|
| analog/ | leaf cells and the top level analog/pll.spice |
| rtl/ | pll_ctrl, the trim, the reset synchroniser and the trim's d_cosim wrapper |
| model/ | measurements, band search, trim rule, phase-domain, noise and time-domain models |
| benches/ | loop and block benches of the sign-off, block decks in benches/blocks, bench fixtures |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | pytest tests, the logic bench's cases, planted faults in tests/faults, test inputs in tests/cases |
| doc/ | design review table, logic, model, trim, crossings and convergence notes, plots, design failures |
| tools/ | set-up of the Python packages, tuning cases of the logic bench, plots |
