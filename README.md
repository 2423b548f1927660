# PetiteSpurSynth

PetiteSpurSynth is a 4.8 GHz integer-N charge-pump PLL on IHP SG13G2 1.2 V CMOS, the sampling
clock of a high-speed ADC. It multiplies a 150 MHz reference by 32 with a 2 MHz loop, over a
1.2 V +-5 % supply and -40 to 125 C. The pump's UP/DN mismatch, which sets the reference spur,
is trimmed in the background: a StrongARM arbiter reads which of UP and DN rose first, and the
trim logic steps a 4-bit current DAC on the UP source until the static phase error averages
zero. In fallback the DAC holds mid code.

## 1 Block diagram

```
REF ─► refin ─REFI─┬──► pfd ──UP,DN──► cp ◄── dac ──VCP──► lpf ──VCTRL──► vco + coil ──TP,TN──► outbuf ──► ADC load
                   │     ▲                                      │                  │
                   │     └FB tspc_div4 ◄─ cml2cmos ◄─ cml_div2_dc x2 ◄─ cml_div2 ◄─┘
                   ├──► refdiv ──CLK75──► sarb (UP, DN) ──ARB──────┐           wcomp (VCTRL) ──WHI, WLO──┐
                   ├──► lockwin (REFI, FB, UP, DN) ──INWIN, REFOK──┤                                     │
                   │                                               ▼                                     ▼
                   │        pll_ctrl at 75 MHz (rtl/pll_ctrl.sv, trim in rtl/trim.sv) ──BAND[2:0], DAC[3:0]
      bias (bandgap, V/R on rppd) ──► 20 uA references to every block
```

Every analog block is a hand-written SPICE subcircuit in analog/ on sg13_lv devices, pnpMPA,
rppd and cap_cmim. The bias cell holds a Banba bandgap voltage across rppd of the loop filter's
R1 width, so every reference current is V/R: Icp R1 and the CML swings hold over the corners
and crossings, while the currents themselves follow the rppd sheet corners (about 17 to 23 uA). The bias starts when EN rises with the supply up, as the sequencer raises it. With EN held
high, a slow supply ramp or a supply dip can leave it off, and it restarts only when CTRL.enable
is cleared and set again.
The first divider stage takes the tank through coupling capacitors with its clock common mode
from a replica of its switches, and stages 2 and 3 (cml_div2_dc) are DC coupled. REF enters through refin, a stage equal to tspc_div4's FB driver, so the PFD and the arbiter see REF and FB with the same edge. analog/pll.spice connects them with the block-to-block wire loads. The coil is a pi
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

The figures below come from the clean-clone CI run of commit 4bbcc50 (.ci/run with an empty
HOME and the shared lock beside the clone, 8 cores, 2026-12-23), which ran every bench of
`make signoff`. Later commits change only documents. Every analog block is simulated as its
schematic (sg13_lv devices, pnpMPA, rppd and cap_cmim, with junction areas and marked wire
loads). No block is drawn yet, so no figure is extracted. The rows of the specification are
listed in the following table.

| Row | Figure | Limit | tt | slow | fast | Kind | Status |
|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 4.70 GHz | 4.485 | 4.325 | 4.627 | schematic | met |
| range_high | osc.f_high_ghz | at least 4.90 GHz | 5.124 | 4.977 | 5.247 | schematic | met |
| band_overlap | osc.overlap_min_pct | at least 30 % | 49.2 | 47.1 | 53.9 | schematic | met |
| output_swing | osc.out_swing_mvpp | at least 600 mV | 888 | 669 | 1042 | schematic | met |
| spur_trim | trim.spur_trim_dbc, worst of 8 samples | at most -45 dBc | -103.3 | -106.0 | -102.3 | schematic | met, stretch -50 dBc met; measured with REF and FB from one bench driver; they do not hold on the chip's REF input stage and divider edge |
| spur_fallback | trim.spur_fallback_dbc, worst of 8 | at most -35 dBc | -101.2 | -95.9 | -101.8 | schematic | met; measured with REF and FB from one bench driver; they do not hold on the chip's REF input stage and divider edge |
| spe_trim | trim.spe_trim_ps, range of 8 | within 20 ps | 0.4 to 2.4 | -0.2 to 5.2 | -0.3 to 2.3 | schematic | met, stretch 10 ps met; measured with REF and FB from one bench driver; they do not hold on the chip's REF input stage and divider edge |
| spe_fallback | trim.spe_fallback_ps, range of 8 | reported | -8.0 to -1.2 | -22.3 to -15.3 | -6.1 to -0.0 | schematic | reported; measured with REF and FB from one bench driver; they do not hold on the chip's REF input stage and divider edge |
| jitter | model.jitter_ps | at most 1.5 ps | 0.401 | | | model | met |
| phase_margin | model.pm_deg, worse of fallback and trim | at least 50 deg | 60.9 | 64.1 | 60.7 | model | met |
| bandwidth | model.bw_mhz, worse of fallback and trim | 1.2 to 3.0 MHz | 3.28 | 3.20 | 3.36 | model | fails at the pump's in-loop gain (listed) |
| lock_time | model.lock_us | at most 30 us | 4.48 | 6.19 | 7.89 | model | met |
| trim_time | model.trim_us | reported | 3.41 | 7.25 | 3.41 | model | reported |
| loop_lock | lock.lock_us | at most 30 us | 0.173 | | | schematic | met |
| power | lock.power_mw | at most 35 mW | 14.29 | | | schematic | met |
| step_agreement | step.step_error_pct | at most 20 % | 3.69 | | | schematic | met |
| lock_corners | settle.lock_us | at most 30 us | 0.353 | 0.607 | no figure | schematic | fast listed, tt and slow held by their own row |
| settle_model | settle.model_error_pct | at most 20 % | 4.06 | 11.58 | no figure | schematic | as lock_corners |
| cycles_count, cycles_sign | cycles.* | 0 | 0, 0 | 0, 0 | 0, 0 | schematic | met |
| logic_bench | logic.failures | 0 | 0 | | | RTL and model | met |
| flow rows | flow.* | | | | | | not built (listed) |

Every trim sample now prints its figures. The samples settle on codes 5 to 7 at tt, 1 to 4 at
slow and 5 to 8 at fast, so at slow the DAC is one code from its end (trim-dac-centre). At
fast the settle bench's trim walks from code 8 to 13 and back to 12 and is still stepping in
the last 64 cycles, so lock_corners and settle_model stand in signoff/pending for fast.

The model takes Icp as the pump's gain in the loop: its net charge a reference cycle per unit
skew at the PFD pins within 15 ps of its zero, in the top level's wiring (benches/pump_gain.py),
at code 8 for fallback and at the settled code for trim. That gain is 273, 255 and 305 uA at
code 8 at tt, slow and fast, against DC currents of 142, 124 and 169 uA, so the unity-gain
frequency lies above 3 MHz at every corner. At 1.14 V, -40 and 125 C it reads 3.20 to 3.93 MHz,
and at 1.26 V and 125 C 3.22 MHz at tt, 3.04 at slow and 1.40 at fast, where ff locks at the
window's low end. The margin is 57.8 deg or more everywhere. The unity-gain frequency spans 2.8
to 1 over these points, wider than the 2.5 to 1 of the limits, and the filters tried are in
doc/failures/model-loop-bandwidth.md. Rows bandwidth, bandwidth_crossings and
bandwidth_hot_high_supply stand in signoff/pending.

The project's own rows judge the blocks against the budgets of the loop plan. The rows of the
bias, the pump, the divider, the PFD, the arbiter and the lock window are listed in the following table, from
the same run.

| Row | Figure | Limit | tt | slow | fast | 1.14 V, -40 and 125 C | Status |
|---|---|---|---|---|---|---|---|
| bias_current_low, _high | bias.i_out_min_ua, i_out_max_ua | 16 to 24 uA | 20.09 | 17.41 | 23.49 | 17.41 to 22.87 | met |
| bias_reference | bias.vref_mv | 667 to 737 mV | 702.0 | 697.2 | 710.5 | 694.1 to 711.4 | met |
| bias_start | bias.start_ns | at most 640 ns | 114 | 118 | 128 | | met |
| pump_icp_r1_up | pump.icp_r1_up_v | 1.211 to 1.639 V | 1.425 | 1.379 | 1.498 | 1.354 to 1.449 | met |
| pump_icp_r1_dn | pump.icp_r1_dn_v | 1.212 to 1.640 V | 1.427 | 1.367 | 1.518 | 1.317 to 1.459 | met |
| pump_current_up | pump.icp_up_ua | 135 to 165 uA | 143.8 | 124.1 | 169.3 | | unmet at slow and fast (listed), tt held by its own row |
| pump_current_dn | pump.icp_dn_ua | 135 to 165 uA | 144.0 | 123.0 | 171.6 | | as pump_current_up |
| pump_vbp_settle | pump.vbp_settle_ns | at most 640 ns | 378 | 435 | 338 | | met |
| pump_mismatch | pump.mismatch_pct, 3 sigma of 8 at tt | within 3 % | -2.75 to 3.02 | | | | unmet (listed) |
| divider_count_low_supply | divider.count_errors | 0 | | | | 0 at every corner | met |
| reset_pulse, _met_corners | pfd.reset_pulse_ps, both pulses | 120 to 200 ps | 145.0 to 145.4 | 193.8 to 194.4 | 108.0 to 108.4 | | unmet at fast (listed), tt and slow held |
| arbiter_offset | sarb.offset_ps | within 3 ps | 0.05 | 0.52 | -0.05 | | met |
| arbiter_random_offset | sarb.offset_ps, sigma of 8 at tt | at most 1 ps | 1.017 | | | | unmet (listed) |
| refok_fb_lead, _hot | lockwin.refok_min_pct, FB leading 150 to 300 ps | at least 70 % of VDD | 99.08 | 99.30 | 99.01 | 99.13 to 99.30 at 1.14 and 1.26 V, 125 C | met |

The oscillator locks in band 4 at 0.432 V at tt, band 5 at 0.758 V at slow and band 2 at 0.453 V
at fast (osc bench), where it loads VCTRL with 1319, 772 and 1476 fF. The CI osc bench does not
sweep every band over the window, so Kvco over the window comes from `make osc-curves`
(budget-vco-kvco). The osc bench reads the bias cell's output currents from its operating point at
the corner and drives its tuning and start-up decks with exactly those currents (doc/osc.rst).
The bias holds a Banba bandgap voltage over rppd, so every current follows
the rppd sheet corners while I R holds. The whole-loop decks hold the bias cell's own operating
point at the run's corner for their operating point (doc/failures/bias-hold-corner.md).

The PFD and the arbiter keep their earlier cells, and their block rows stand unmet in
signoff/pending with their attempts in doc/failures. The pump side (switch drive, chopped
arbiter, the trim bench on the chip's edges and the DAC centre) is the next piece of work, and
its items are listed. The crossings page doc/crossings.rst is the whole make crossings run of commit 193b294,
every deck on the bias cell at its crossing. The bias starts and the divider chain divides by 32
at every crossing, and the model, then at the pump's DC current, gave 64.8 to 69.7 deg of phase
margin and a unity-gain frequency of 1.45 to 2.18 MHz. The oscillator's Kvco, the window comparator's trips, the pump,
the lock window and the PFD's reset pulse miss at some crossings, and signoff/pending lists them.

The CI run of commit 4bbcc50 took 67.5 minutes and 349.7 CPU minutes, and ended SIGNOFF OPEN.
signoff judged the rows after 41.2 minutes and the fault runs after 25.5 more, and every fault was
caught except pfd_reset_delay, whose row reset_pulse misses at fast without it (listed). The
model bench now runs at the three corners and at nine crossing points, 517 to 719 s each, and
the lpf_c1_units fault runs it at three corners on one thread. The lock bench took 1688 s and
the step bench 1313 s, and every bench finished within half of its minutes. doc/ci.rst lists the wall times of the CI run of commit 44be1e2, which took
39.7 minutes before the model took the in-loop gain.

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
`make pump`, `make pfd`, `make sarb`, `make lockwin`, `make bias`, `make model`, `make step`, `make trim`, `make logic`,
`make leak`, `make offset`), every block bench at one corner (`make blocks CORNER=slow`), and the
longer recorded studies: `make model-sweep` (the model at every oscillator point of every corner),
`make crossings` (each block bench at the corner crossings, doc/crossings.rst, eight decks at a
time by default, `JOBS=1` for one), `make convergence`
(the trim's zero against the solver setting, doc/convergence.rst), `make zero-skew`,
`make svaricap` and `make swap`. `python3 benches/pump_gain.py --corner tt --vcp 0.55 --code 8`
prints the pump's in-loop gain at one point. Every transient deck takes its setting from benches/solver.py.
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
| doc/ | design review table, logic, model, oscillator bench, trim, crossings and convergence notes, plots, design failures |
| tools/ | set-up of the Python packages, tuning cases of the logic bench, plots |
