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

The figures below come from the clean-clone sign-off run of commit cd114f4 (`make signoff` in
.ci/run, 2026-12-21, 8 cores, with the shared lock beside the clone), unless a row names another
run. That run was stopped after 77 minutes, before its leak, offset and fault runs and the
settle run at fast, so a row whose bench had not finished says so, and the landing CI run
prints its figure. The cells of cd114f4 are the landed cells.
The landed trim bench differs only in its servo retry after a ringing run
(doc/failures/trim-servo-ringing.md). Every analog block is simulated as its schematic
(sg13_lv devices, pnpMPA, rppd and cap_cmim, with junction areas and marked wire loads). No
block is drawn yet, so no figure is extracted. The rows of the specification are listed in the
following table.

| Row | Figure | Limit | tt | slow | fast | Kind | Status |
|---|---|---|---|---|---|---|---|
| range_low | osc.f_low_ghz | at most 4.70 GHz | 4.485 | 4.325 | 4.627 | schematic | met |
| range_high | osc.f_high_ghz | at least 4.90 GHz | 5.125 | 4.978 | 5.247 | schematic | met |
| band_overlap | osc.overlap_min_pct | at least 30 % | 49.4 | 47.3 | 54.0 | schematic | met |
| output_swing | osc.out_swing_mvpp | at least 600 mV | 888 | 666 | 1042 | schematic | met |
| spur_trim | trim.spur_trim_dbc, worst of the samples that printed | at most -45 dBc | -98.7 | -108.4 | -106.1 | schematic | met where printed, 5 of 24 samples print none (listed) |
| spur_fallback | trim.spur_fallback_dbc, worst | at most -35 dBc | -99.3 | -95.6 | -103.1 | schematic | as spur_trim (listed) |
| spe_trim | trim.spe_trim_ps, range | within 20 ps | -3.5 to 1.9 | -0.1 to 5.2 | 0.2 to 2.7 | schematic | as spur_trim (listed), stretch 10 ps met where printed |
| spe_fallback | trim.spe_fallback_ps, range | reported | -18.6 to -2.7 | -22.2 to -15.2 | -6.1 to 0.2 | schematic | reported |
| jitter | model.jitter_ps | at most 1.5 ps | 0.539 | | | model | met |
| phase_margin | model.pm_deg | at least 50 deg | 66.7 | 69.9 | 65.1 | model | met |
| bandwidth | model.bw_mhz | 1.2 to 3.0 MHz | 1.79 | 1.62 | 1.95 | model | met |
| lock_time | model.lock_us | at most 30 us | 4.48 | 6.19 | 7.89 | model | met |
| trim_time | model.trim_us | reported | 2.13 | 2.13 | 2.13 | model | reported |
| loop_lock, power | lock.* | at most 30 us, 35 mW | no figure | | | schematic | see below |
| step_agreement | step.step_error_pct | at most 20 % | no figure | | | schematic | see below |
| lock_corners | settle.lock_us | at most 30 us | no figure | 0.547 | not finished | schematic | slow met, fast listed, tt see below |
| settle_model | settle.model_error_pct | at most 20 % | 829 | 9.42 | not finished | schematic | slow met, fast listed, tt see below |
| cycles_count, cycles_sign | cycles.* | 0 | 0, 0 (c) | 0, 0 | 0, 0 | schematic | met |
| logic_bench | logic.failures | 0 | 0 | | | RTL and model | met |
| flow rows | flow.* | | | | | | not built (listed) |

In the run of cd114f4 the lock and step benches stopped on their first free run ("no rise
crossing of 0.6 in the waveform"), and settle at tt printed no lock time. In a whole-loop deck
gmin stepping fails, and source stepping lands on a near-off state of the bandgap (VREF 64 mV at
tt), from which the bias takes about 100 ns to start, so the tank had no current in the 32 ns
free run. Commit f80d716 holds the bandgap nodes near their running values for the operating
point in the loop, settle and offset decks. The lock bench's free run deck of cd114f4 with that
hold gives VREF 0.695 V and a running tank after 12 ns (ngspice on the copied deck), and on
f80d716 the lock bench at tt gets past its first free run and the cycles bench at tt finds its preset
(4.80005 GHz free running at 0.4329 V), in signoff sim runs that had not finished when this page
was written. (c) The cycles bench at tt, signoff sim on f80d716, counted no error and no wrong sign in
973 s. The landing CI run prints the figures of these rows, which are not in signoff/pending.

The trim samples that printed settle on codes 5 to 8 at tt, 1 to 4 at slow and 5 to 8 at fast.
Five samples print no figure, because the bench's servo moved FB by 0.35 to 0.67 ps between its
last two pairs against 0.25 ps (tt sample 6, slow samples 1, 4 and 8, fast sample 3). The landed
bench halves the gain of a retry after a ringing run, which settles tt sample 6 and slow sample 4
on their own headers, while slow sample 1 still stops at code 8. The rows stand in
signoff/pending. At slow the settled codes lie one to four codes above the DAC's end, because
the bandgap bias gives the pump 124 uA there, so the pump's fixed timing charge is a larger
share of a smaller LSB (trim-dac-centre).

The project's own rows judge the blocks against the budgets of the loop plan. The rows of the
bias, the pump and the divider are listed in the following table, from the runs it names.

| Row | Figure | Limit | tt | slow | fast | 1.14 V, -40 and 125 C | Status |
|---|---|---|---|---|---|---|---|
| bias_current_low, _high | bias.i_out_min_ua, i_out_max_ua | 16 to 24 uA | 20.08 | 17.41 | 23.49 | 17.41 to 22.87 | met |
| bias_reference | bias.vref_mv | 667 to 737 mV | 702.0 | 697.2 | 710.5 | 694.1 to 711.4 | met |
| bias_start | bias.start_ns | at most 640 ns | 114 | 118 | 128 | | met |
| pump_icp_r1_up | pump.icp_r1_up_v | 1.211 to 1.639 V | 1.425 | 1.378 | 1.497 | 1.354 to 1.435 | met (a) |
| pump_icp_r1_dn | pump.icp_r1_dn_v | 1.212 to 1.640 V | 1.426 | 1.366 | 1.517 | 1.317 to 1.447 | met (a) |
| pump_current_up | pump.icp_up_ua | 135 to 165 uA | 143.8 | 124.0 | 169.3 | | unmet at slow and fast (listed), tt held by its own row (a) |
| pump_current_dn | pump.icp_dn_ua | 135 to 165 uA | 143.9 | 123.0 | 171.5 | | as pump_current_up (a) |
| pump_vbp_settle | pump.vbp_settle_ns | at most 640 ns | 378 | 435 | 338 | 339 to 435 | met (b) |
| pump_mismatch | pump.mismatch_pct, 3 sigma of 8 at tt | within 3 % | -2.75 to 3.03 | | | | unmet (listed) (b) |
| divider_count_low_supply | divider.count_errors | 0 | | | | 0 at every corner | met |
| reset_pulse, _met_corners | pfd.reset_pulse_ps | 120 to 200 ps | 145.5 | 194.4 | 108.3 | | unmet at fast (listed), tt and slow held |
| arbiter_offset | sarb.offset_ps | within 3 ps | 0.05 | 0.52 | -0.05 | | met |
| arbiter_random_offset | sarb.offset_ps, sigma of 8 at tt | at most 1 ps | 1.02 | | | | unmet (listed) |

Unless marked, the figures come from the sign-off run of commit cd114f4. (a) and (b) mark pump
rows of that run.

The oscillator locks in band 4 at 0.432 V at tt, band 5 at 0.760 V at slow and band 2 at 0.453 V
at fast (osc bench, run of cd114f4), where it loads VCTRL with 1319, 771 and 1473 fF. The CI osc
bench no longer sweeps every band over the window, so Kvco over the window comes from
`make osc-curves` (budget-vco-kvco). The bias holds a Banba bandgap voltage over rppd, so every
current follows the rppd sheet corners while I R holds. To keep the buffer's swing at slow, the
VCO's tail is 195 units (3.9 mA at 20 uA) and the buffer's 290 units (5.8 mA), and the osc bench
at slow gives 666 mV against 579 mV with the earlier sizes (osc bench at slow on commit 6478f3c).

The PFD and the arbiter keep their earlier cells, and their block rows (reset_pulse at fast,
arbiter_random_offset) stand unmet in signoff/pending with their attempts in doc/failures. The
pump side (switch drive, chopped arbiter, FB edge, DAC centre and in-loop gain) is the next piece
of work, and its items are listed. The crossings page doc/crossings.rst is the whole make
crossings run of commit 425ecba, before the bandgap bias landed, and signoff/pending lists what
it missed and what ran at the crossings on the landed cells.

Each bench's wall time on one thread, with eight runs sharing the 8 cores, was 741 to 1078 s
for osc and 404 to 1054 s for a trim sample in the run of cd114f4, against halves of 600 s
(osc-runtime, trim-runtime). doc/ci.rst holds the estimate of the whole run's CPU minutes.
.ci/run prints the CPU minutes and the wall minutes of its run at the end.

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
