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
      │        pll_ctrl at 75 MHz (rtl/pll_ctrl.sv, trim in rtl/trim.sv) ──BAND[2:0], DAC[3:0]
      bias ──► 20 uA references to every block
```

Every analog block is a hand-written SPICE subcircuit in analog/ on sg13_lv devices, rppd and
cap_cmim. analog/pll.spice connects them with the block-to-block wire loads. The coil is a pi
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

The figures below come from the clean-clone CI run of commit 084a329 (`make signoff` in
.ci/run, 2026-12-21), unless a row names another run. Every analog block is simulated as its
schematic (sg13_lv devices, rppd and cap_cmim, with junction areas and marked wire loads). No
block is drawn yet, so no figure is extracted. Model figures come from the model bench, which
measures the blocks at the corner and runs model/. The rows of the specification are listed in
the following table.

| Row | Figure | Limit | tt | slow | fast | Kind | Status |
|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 4.70 GHz | 4.484 | 4.326 | 4.635 | schematic | met |
| range_high | osc.f_high_ghz | at least 4.90 GHz | 5.132 | 4.974 | 5.268 | schematic | met |
| band_overlap | osc.overlap_min_pct | at least 30 % | 49.0 | 46.5 | 53.1 | schematic | met |
| output_swing | osc.out_swing_mvpp | at least 600 mV | 802 | 714 | 935 | schematic | met |
| spur_trim | trim.spur_trim_dbc, worst of 8 samples | at most -45 dBc | -104.9 | -95.9 | -101.5 | schematic | met |
| spur_fallback | trim.spur_fallback_dbc, worst of 8 | at most -35 dBc | -103.6 | -95.7 | -105.6 | schematic | met |
| spe_trim | trim.spe_trim_ps, range of 8 | within 20 ps | -1.1 to 7.3 | -17.2 to 3.5 | -0.7 to 4.9 | schematic | met (stretch 10 ps missed at slow) |
| spe_fallback | trim.spe_fallback_ps, range of 8 | reported | -6.8 to 1.7 | -17.2 to -4.9 | -3.4 to 3.8 | schematic | reported |
| jitter | model.jitter_ps | at most 1.5 ps | 0.331 | | | model | met |
| phase_margin | model.pm_deg | at least 50 deg | 66.4 | 69.4 | 64.8 | model | met |
| bandwidth | model.bw_mhz | 1.2 to 3.0 MHz | 1.94 | 1.93 | 2.08 | model | met |
| lock_time | model.lock_us | at most 30 us | 4.48 | 6.19 | 7.89 | model | met |
| trim_time | model.trim_us | reported | 2.13 | 4.69 | 2.13 | model | reported |
| loop_lock | lock.lock_us | at most 30 us | 0.180 | | | schematic | met |
| power | lock.power_mw | at most 35 mW | 12.18 | | | schematic | met |
| step_agreement | step.step_error_pct | at most 20 % | 3.31 | | | schematic | met |
| lock_corners | settle.lock_us | at most 30 us | fails | fails | fails | schematic | unmet (listed) |
| cycles_count | cycles.count_errors | 0 | 0 | 0 | 0 | schematic | met |
| cycles_sign | cycles.wrong_sign | 0 | 0 | 0 | 0 | schematic | met |
| logic_bench | logic.failures | 0 | 0 | | | RTL and model | met |
| flow rows | flow.* | | | | | | not built (listed) |

The lock_time and trim_time figures come from `signoff sim signoff/pll.toml model --corner
tt,slow,fast` on commit db92f74, because the CI run's model bench scaled them twice
(doc/failures/model-lock-time-units.md). Its other figures are the CI run's. The settle runs
lock and hold INWIN over their last 64 cycles at tt and slow, with final errors of 1.69 and
-2.34 ps, but the trim is still stepping there, which the bench counts as a failure. At fast the
run stops on a d_cosim time reversal of 10.5 ps.

The lock run takes band 4 from the search on the loaded oscillator's tuning points and starts
from a preset at 0.4159 V with REF 275.8 ps ahead of FB. Its first cycles ran 1.9 ppm from the
preset run, no d_cosim reversal was seen, and the trim loaded code 11 and stepped 8 11 12 11. The
loop locked after 0.180 us (the model from the same start gives 0.200 us) and settled on
-24.9 ps at the pins. The bench took 2735 s on one thread, over the 30 minutes aimed at
(lock-runtime in signoff/pending). The step run starts the locked loop 100.8 ps out and follows
the model (2.38 MHz and 60.4 deg with the pump's in-loop gain) within 3.31 % of the step, in
2351 s.

The project's own rows judge the blocks against the budgets of the loop plan, and are listed
in the following table.

| Row | Figure | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|---|
| vco_startup | osc.start_swing_mvpp | at least 300 mV | 946 | 420 | 1200 | met |
| bias_current_low | bias.i_out_min_ua | at least 16 uA | 19.65 | 21.08 | 21.94 | met (run below) |
| bias_current_high | bias.i_out_max_ua | at most 24 uA | 19.65 | 21.08 | 21.94 | met (run below) |
| bias_start | bias.start_ns | at most 640 ns | 73.2 | 107.6 | 48.5 | met (run below) |
| pump_flatness | pump.current_dev_pct | at most 3 % | 6.2 | 11.9 | 7.4 | unmet (listed) |
| pump_current_up | pump.icp_up_ua | 135 to 165 uA | 149.3 | 158.6 | 167.9 | unmet at fast (listed) |
| pump_current_dn | pump.icp_dn_ua | 135 to 165 uA | 153.3 | 159.9 | 175.0 | unmet at fast (listed) |
| pump_mismatch | pump.mismatch_pct, 3 sigma of 8 at tt | within 3 % | -4.3 | | | unmet (listed) |
| pump_buffer_offset | pump.buffer_offset_mv | at most 10 mV | 9.9 (16.9 over samples) | 23.4 | 19.8 | unmet (listed) |
| dac_monotonic | pump.dac_reversals | 0 | 0 | 0 | 0 | met |
| dac_dnl | pump.dac_dnl_lsb | at most 0.25 LSB | 0.011 | 0.134 | 0.004 | met |
| reset_pulse | pfd.reset_pulse_ps | 120 to 200 ps | 145.6 | 194.3 | 108.2 | unmet at fast (listed) |
| arbiter_offset | sarb.offset_ps | within 3 ps | 0.05 | 0.52 | -0.05 | met |
| arbiter_random_offset | sarb.offset_ps, sigma of 8 at tt | at most 1 ps | 1.017 | | | unmet (listed) |
| lock_window_lead | model.window_lead_ns | 0.35 to 0.65 ns | 0.481 | 0.631 | 0.369 | met |
| lock_window_lag | model.window_lag_ns | 0.35 to 0.65 ns | 0.481 | 0.594 | 0.369 | met |
| vctrl_leak | leak.leak_total_na | within 100 nA | 64.7 | 16.3 | 116.9 | unmet at fast (listed) |
| settle_model | settle.model_error_pct | at most 20 % | fails | fails | fails | unmet (listed) |

The bias rows come from `signoff sim signoff/pll.toml bias --corner tt,slow,fast` on the landing
commit, because the bias bench was added after the CI run, when that run's fault bias_startup
found no row of its own to fail (the model bench stops on a dead bias and prints no figure).
With the fault patched into a copy, bias_current_low reads 0 uA at tt and fast in the same
command. The CI run ended SIGNOFF FAIL on three counts, which the landing commit answers. The
model bench scaled lock_time twice, which is fixed. The settle and leak rows were not yet in
signoff/pending, and are now. The bias fault now fails a row of its own, and the PFD fault is
listed because its row misses without it. The run took 71 minutes on 8 cores (ci-runtime in
signoff/pending), and no CI run has been made on the landing commit.

The oscillator locks in band 4 at 0.43 V at tt, band 5 at 0.77 V at slow and band 2 at 0.41 V
at fast, where its Kvco is 266, 226 and 268 MHz/V and it loads VCTRL with 1280, 749 and
1428 fF (osc bench). The trim bench walks the trim rule from code 8 on the pump side in
transistors, with the arbiter's decisions and the oscillator's gain. Four of its eight samples at
slow reach code 0 with the arbiter still asking down, so the trim falls back to code 8 there. The
75 MHz spur stays below -82 dBc in both modes at every corner. The model bench gives a phase
noise of -107.9 dBc/Hz at 1 MHz at tt (doc/plots/phase_noise.png shows the sources from a run
of the model bench's own commit, before the cells were merged), and its jitter is an estimate
from device noise that leaves out the dividers and the output buffer.

A revised pump, PFD and arbiter met their block rows on their own benches, but together moved
the loop's static error at slow from -10.6 to -86.3 ps, beyond the trim's reach, so the loop
keeps the earlier cells and their rows stand unmet (doc/failures/loop-static-error-block-revisions.md).
The crossings, the convergence study and the model sweep are recorded make targets, whose pages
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
