.. ----------------------------------------------------------------------------
.. logic.rst  Controller logic and its bench
.. ----------------------------------------------------------------------------

==============
pll_ctrl logic
==============

1. Design
=========

rtl/pll_ctrl.sv contains the start-up sequencer, the closed-loop band search, the lock detector
and the register block, and it instantiates the pump trim of rtl/trim.sv. Every register is
clocked by CLK75 (75 MHz, REF divided by two). rst_n is asserted asynchronously and released
through two flops, so the register port takes writes from the third edge after release. WHI,
WLO, INWIN and REFOK pass two-flop synchronisers, and ARB is synchronised inside the trim. The
design synthesises in Yosys (read_slang) without a latch, which tests/test_rtl_synthesis.py
checks.

2. Ports
========

The ports are listed in the following table.

=========== ========= ===== ================================================================
Port        Direction Width Function
=========== ========= ===== ================================================================
clk         in        1     CLK75 from refdiv
rst_n       in        1     Reset, active low
refok       in        1     REF present (lockwin), clears LOCK asynchronously when low
arb         in        1     Arbiter decision, 1 when UP rose first (REF led)
inwin       in        1     REF and FB within the lock window (lockwin)
whi, wlo    in        1     VCTRL above 850 mV or below 250 mV (wcomp)
addr        in        3     Register address
wdata       in        8     Write data
wr          in        1     Write strobe, one cycle
rdata       out       8     Read data of addr, combinational
band        out       3     Oscillator band B[2:0], a higher band is a higher frequency
dac         out       4     Trim DAC code D[3:0], a higher code is more UP current
lock        out       1     LOCK
en_bias     out       1     Bias enable
en_vco      out       1     Oscillator enable
en_div      out       1     Divider enable
en_cmp      out       1     Window comparator enable
en_buf      out       1     Output buffer enable
en_pfd      out       1     PFD enable
en_cp       out       1     Pump enable
=========== ========= ===== ================================================================

3. Sequencer
============

Setting CTRL.enable starts the sequencer from OFF. BIAS lasts 64 cycles and VCO 16 cycles. SEARCH
starts on band 4 with the pump running, waits 128 cycles and then reads the comparators. WHI
raises the band and WLO lowers it, each step being followed by another wait of 128 cycles. With
neither asserted the search ends and ACQUIRE begins. A ninth step, or a step past band 0 or 7,
sets search failed, and the sequencer then waits in SEARCH on the last band tried until a restart.

ACQUIRE declares LOCK after 128 consecutive INWIN samples and moves to TRIM, or to HOLD in
fallback. TRIM becomes LOCKED while the trim is settled or saturated. LOCK is lost after 8 misses
in the last 16 INWIN samples. The sequencer then returns to ACQUIRE and LOL_COUNT is incremented.

The block enables follow the state as listed in the following table.

================ ======= ================================ =============
State            en_bias en_vco, en_div, en_cmp, en_buf   en_pfd, en_cp
================ ======= ================================ =============
OFF              0       0                                0
BIAS             1       0                                0
VCO              1       1                                0
SEARCH and later 1       1                                1
================ ======= ================================ =============

4. Re-band and Reference Loss
=============================

After the search, a WHI or WLO that is asserted for 128 consecutive cycles in ACQUIRE, TRIM, HOLD
or LOCKED steps the band one place, restarts the trim (SAT cleared, code 8) and re-enters
ACQUIRE. A loop that warms after lock and drifts out of the control-voltage window is therefore
moved to the next band instead of running its UP source out of headroom. Because ACQUIRE keeps
the rule, a loss of lock with the comparator still asserted steps the band just as SEARCH would.
At band 7 with WHI, or band 0 with WLO, search failed is set and the band is kept. A re-band from
TRIM, HOLD or LOCKED counts in LOL_COUNT.

REF drives CLK75, so the logic cannot count cycles while REF is missing. REFOK low therefore
clears LOCK at once through an asynchronous clear and sets a flag. On the first edge after REF
returns, the flag sends the sequencer from TRIM, HOLD or LOCKED back to ACQUIRE, and the loss is
counted.

5. Trim
=======

The trim is enabled in TRIM and LOCKED only, so the code returns to 8 in ACQUIRE. Its rule is
the one of model/trim_rule.py, cycle for cycle. A block of L decisions (64 by default) that sums
to at least 3L/4 in size steps the code one LSB, and L/2 decisions are skipped after each step.
A step against the previous one settles the trim on the bracket it found. A settled trim ignores
blocks that ask toward the other side of the bracket and resumes after four blocks in a row that
ask away from it. Eight quiet blocks also settle the trim. A probe re-enters the trim every
2^14 settled blocks by default. Four blocks that ask past code 15 or code 0 set SAT, return the
code to 8 and hold it until a restart or a re-band.

6. Registers
============

The register port is synchronous to CLK75. The registers are listed in the following table.

======= ========= ===== ===================================================================
Address Name      Reset Contents
======= ========= ===== ===================================================================
0       CTRL      0x00  bit 0 enable, 1 fallback, 2 band override, 3 DAC override, 4 restart
                        (a pulse, reads 0)
1       BAND_OVR  0x04  bits 2:0 band while overridden
2       DAC_OVR   0x08  bits 3:0 DAC code while overridden
3       TRIM_CFG  0x10  bits 5:0 block length in units of 4 cycles (0 counts as 1),
                        bits 7:6 probe interval of 2^(14 - 2n) settled blocks
4       STATUS    0x00  bit 0 lock, 1 saturated, 2 settled, 3 search failed, bits 6:4 state
5       BAND      0x04  band in use (read only)
6       DAC       0x08  code in use (read only)
7       LOL_COUNT 0x00  loss-of-lock events, saturating at 255, cleared by any write
======= ========= ===== ===================================================================

The state field reads OFF 0, BIAS 1, VCO 2, SEARCH 3, ACQUIRE 4, TRIM 5, HOLD 6 and LOCKED 7.
The band override takes effect at once and moves SEARCH to ACQUIRE, and no re-band is made
while it is set. The DAC override also stops the trim.

7. Bench
========

benches/logic.py (bench logic, `make logic`) runs tests/logic/cases.py under cocotb on Icarus.
Each case closes the loop around model/time_domain.py, whose Plant steps the PFD, pump, filter,
oscillator, divider, comparators, lock window and arbiter once a reference period. The tuning
curves of each corner are tests/cases/tuning_CORNER.csv, written by `make tuning-cases` from
benches/blocks/tuning.py runs. Every output pin is checked for X and Z on every cycle, and a case
fails on the first unknown value. A failing case is printed as FAIL with its message and counted
in ``failures``, which the row logic_bench holds at zero.

The plant takes the DAC as built, six source units a LSB. The figures of each corner are listed
in the following table. The LSB is the pump bench's dac_lsb_pct (``signoff sim signoff/pll.toml
pump --corner tt,slow,fast`` on commit 8f7fc75), and the zero is the code at which the trim bench
settled on nominal devices with this DAC (doc/failures/trim-dac-range.md). The plant's DAC is
linear about code 8, so code 15 adds about 34 % of Icp and code 0 removes about 40 %. The
saturation cases therefore take UP 45 % weak, which puts the zero about two codes past code 15.

====== ============ ================= =================== =========
Corner LSB (% Icp)  Code 0 (% Icp)    Code 15 (% Icp)     Zero code
====== ============ ================= =================== =========
tt     4.94         -39.6             +34.0               7
slow   4.86         -36.3             +24.9               3
fast   4.95         -39.7             +34.5               8
====== ============ ================= =================== =========

The code 0 and code 15 columns are the pump bench's worst values over VCP 0.25 to 0.85 V, and
the slow corner's code 15 falls short at 0.85 V, where the UP source sags.

The drift cases take the tank 1 % lower at 125 C than at -40 C, the change being spread over 3000
cycles after lock. They run at a 1.14 V supply, where the UP source loses current in proportion
once VDD - VCP falls below 0.2 V. With the re-band held off, the Python controller of
model/sequencer.py on the warming case stays on band 4 above 1.0 V with more than 50 ps of static
error, and its settled trim does not move before the next probe
(test_warming_without_reband_leaves_static_error in tests/test_time_domain.py).

The case drifting_zero_arbiter_noise adds 2 ps rms of noise to every arbiter decision from the
plant's generator (seed 7). It classifies each block that the settled trim decides, from the
trim's own signals, as asking toward c', away from c' or quiet. The case fails unless the held
code stays put through the blocks toward c' and through the lone blocks away from c' that the
noise gives while the zero sits 0.25 LSB past the held code. It then moves the zero two codes
away within four blocks and fails unless the trim resumes on exactly the fourth block in a row
that asks away. A slower move would settle one code on and leave the rest to the probe, which
is the rule and not a miss.

8. Results
==========

The cases and their results from ``signoff sim signoff/pll.toml logic`` on commit 47199f0 are
listed in the following table. Every case passed (``failures = 0``) in 79.1 s of wall time on
one thread.

=========================== ==================================================== ==================================
Case                        Stimulus                                             Result
=========================== ==================================================== ==================================
cold_start_tt               Enable to LOCK on the tt curves, zero at code 7      band 4, lock 4.49 us, code 8
cold_start_slow             Same on the slow curves, zero at code 3              bands 4 5, lock 6.20 us, code 4
cold_start_fast             Same on the fast curves, zero at code 8              bands 4 3 2, lock 7.91 us, code 8
search_top_band             Target reached only in band 7                        band 7 after 3 steps
search_bottom_band          Target reached only in band 0                        band 0 after 4 steps
search_failed               Target 50 MHz above band 7                           search failed on band 7
search_failed_low           Target 50 MHz below band 0                           search failed on band 0
search_gap_fails            Target in a 60 MHz gap between bands 4 and 5         search failed after 8 steps
reference_stopped           REF and CLK75 stopped for 2 us                       LOCK low after 13.3 ns, relock
loss_of_lock_and_relock     FB phase jump of 2 ns                                relock 1.72 us later
temperature_drift_warming   Fast curves locked at 0.83 V, tank 1 % lower         band 4 to 5, no SAT
temperature_drift_cooling   Slow curves locked at 0.26 V, tank 1 % higher        band 4 to 3, no SAT
saturated_then_reband       UP 45 % weak, then tank 3 % lower                    SAT cleared by re-band
mismatch_beyond_dac         UP 45 % weak, then restart                           code 15, SAT, code 8 held
fallback                    Fallback with the zero at code 12                    HOLD at code 8
register_writes_every_state Writes and reads in all eight states                 pass
reset_in_mid_trim           rst_n asserted at code 10                            reset values at once
reset_outputs_known         Outputs and registers from reset on                  no X or Z
r1_zero_10p3_holds          Zero at 10.3 LSB, noiseless                          code 10 for 2000 blocks
r1_zero_8p05_noise_settles  Zero at 8.05 LSB, 1 ps rms on ARB                    settled in 8 blocks
r1_drifting_zero            Zero 10.3 to 12.6 to 7.6 LSB, probe every 256 blocks codes 12 and 8
drifting_zero_arbiter_noise Zero 10.5, 9.75, 10.5, 8.5 LSB, 2 ps rms on ARB      code 10 held through 39 blocks
                                                                                 toward c' and 8 away, code 9
ref_dropout_refok           REF and CLK75 stopped for 8 cycles in LOCKED         ACQUIRE on the first edge back,
                                                                                 relock 2.29 us later
=========================== ==================================================== ==================================

The faults of the logic are patches that signoff applies to a copy of the tree, each entered in
signoff/pll.toml with ``fails = "spec:logic_bench"``. Their results from the same command on
patched copies of commit 47199f0 are listed in the following table.

========================================= ============================================= ======== ===================================
Patch (tests/faults/)                     Change                                        failures Cases failed
========================================= ============================================= ======== ===================================
logic_band_bit.patch                      Band bit 0 inverted at the output             23       every case
trim_dead_band.patch                      Blocks toward c' count as away while settled  3        r1_zero_10p3_holds, r1_drifting_zero,
                                                                                                 drifting_zero_arbiter_noise
trim_resume_one_block.patch               One block away from c' resumes the trim       1        drifting_zero_arbiter_noise
refok_acquire.patch                       REFOK no longer sends the sequencer to        1        ref_dropout_refok
                                          ACQUIRE
========================================= ============================================= ======== ===================================
