.. ----------------------------------------------------------------------------
.. logic.rst  Controller logic and its bench
.. ----------------------------------------------------------------------------

===============
pll_ctrl logic
===============

1. Operation
============

rtl/pll_ctrl.sv runs on CLK75. rst_n is asserted asynchronously and released through two flops, so
the register port takes writes from the third edge after release. WHI, WLO, INWIN and REFOK pass
two-flop synchronisers, and ARB is synchronised inside rtl/trim.sv.

Setting CTRL.enable starts the sequencer. BIAS lasts 64 cycles and VCO 16 cycles. SEARCH starts on
band 4, waits 128 cycles and then reads the comparators. WHI raises the band, WLO lowers it, and
neither ends the search. A ninth step, or a step past band 0 or 7, sets search failed, and the
sequencer then stays in SEARCH on the last band tried until restart. ACQUIRE declares LOCK after
128 consecutive INWIN samples and enters TRIM, or HOLD in fallback. TRIM becomes LOCKED while the
trim is settled or saturated. LOCK is lost after 8 misses in the last 16 INWIN samples, which
returns the sequencer to ACQUIRE and counts in LOL_COUNT.

After the search, a WHI or WLO that holds for 128 consecutive cycles in ACQUIRE, TRIM, HOLD or
LOCKED steps the band, restarts the trim (clearing SAT, code 8) and re-enters ACQUIRE. At band 7
with WHI, or band 0 with WLO, search failed is set instead. This covers the loop that drifts out
of the control-voltage window after lock (second review, case 1).

REFOK low clears LOCK at once through an asynchronous clear, because CLK75 stops with REF. It also
sets a flag that sends a locked sequencer back to ACQUIRE on the first edge after REF returns, where
the loss is counted. The trim is enabled in TRIM and LOCKED only, so its code returns to 8 in
ACQUIRE, and SAT is kept until restart or a re-band.

The block enables follow the state as listed in the following table.

========== ======= ================================= ===============
State      EN_BIAS EN_VCO, EN_DIV, EN_CMP, EN_BUF    EN_PFD, EN_CP
========== ======= ================================= ===============
OFF        0       0                                 0
BIAS       1       0                                 0
VCO        1       1                                 0
SEARCH on  1       1                                 1
========== ======= ================================= ===============

2. Registers
============

The register port is synchronous to CLK75 (addr[2:0], wdata[7:0], wr), and rdata[7:0] follows addr
combinationally. The registers are listed in the following table.

======= ========== ========= =====================================================================
Address Name       Reset     Contents
======= ========== ========= =====================================================================
0       CTRL       0x00      bit 0 enable, 1 fallback, 2 band override, 3 DAC override, 4 restart
                             (a pulse, reads 0)
1       BAND_OVR   0x04      bits 2:0 band while overridden
2       DAC_OVR    0x08      bits 3:0 DAC code while overridden
3       TRIM_CFG   0x10      bits 5:0 block length in units of 4 cycles (0 counts as 4), bits 7:6
                             probe interval of 2^(14 - 2 n) settled blocks
4       STATUS     0x00      bit 0 lock, 1 saturated, 2 settled, 3 search failed, bits 6:4 state
5       BAND       0x04      band in use
6       DAC        0x08      code in use
7       LOL_COUNT  0x00      loss-of-lock events, saturating at 255, cleared by any write
======= ========== ========= =====================================================================

The state field reads OFF 0, BIAS 1, VCO 2, SEARCH 3, ACQUIRE 4, TRIM 5, HOLD 6 and LOCKED 7.

3. Bench
========

benches/logic.py runs tests/logic/cases.py under cocotb on Icarus. Each case closes the loop around
model/time_domain.py, whose Plant steps the PFD, pump, filter, oscillator, divider, comparators,
lock window and arbiter once a reference period. The tuning curves of each corner are
tests/cases/tuning_CORNER.csv, written by `make tuning-cases` from benches/blocks/tuning.py runs.
Every output pin is checked for X and Z on every cycle. A cold start must agree with
model/sequencer.py on the lock time within 0.2 us, and its band and visited bands must equal those
of model/search.py on the same curves.
