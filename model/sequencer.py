# ----------------------------------------------------------------------------
# sequencer.py  Controller of rtl/pll_ctrl.sv, cycle by cycle
# ----------------------------------------------------------------------------
from dataclasses import dataclass

from model import search
from model.trim_rule import MID_CODE, PROBE_LOG2, TrimRule

OFF, BIAS, VCO, SEARCH, ACQUIRE, TRIM, HOLD, LOCKED = range(8)
STATE_NAMES = ("OFF", "BIAS", "VCO", "SEARCH", "ACQUIRE", "TRIM", "HOLD", "LOCKED")

BIAS_CYCLES     = 64
VCO_CYCLES      = 16
SEARCH_WAIT     = 128
LOCK_SAMPLES    = 128
LOSS_WINDOW     = 16
LOSS_MISSES     = 8
PERSIST_CYCLES  = 128
LOL_COUNT_TOP   = 255


@dataclass(frozen=True)
class Enables:
    """The controller's enables of the analog blocks, as the plant reads them."""
    bias: bool = False
    vco: bool = False
    div: bool = False
    pfd: bool = False
    cp: bool = False
    cmp: bool = False
    buf: bool = False


ENABLES = {
    OFF:  Enables(),
    BIAS: Enables(bias=True),
    VCO:  Enables(bias=True, vco=True, div=True, cmp=True, buf=True),
}
ALL_ON = Enables(True, True, True, True, True, True, True)


class Controller:
    """pll_ctrl with CTRL.enable set from the first edge after reset.

    step() takes the raw ARB, INWIN, WHI, WLO and REFOK presented before an
    edge. The first three pass two-flop synchronisers, as in the RTL, and
    REFOK low clears LOCK at once and sends a locked loop back to ACQUIRE.
    """

    def __init__(self, block_length=64, fallback=False, probe_log2=PROBE_LOG2):
        self.fallback = fallback
        self.trim = TrimRule(block_length=block_length, preset=MID_CODE, probe_log2=probe_log2)
        self.state = OFF
        self.count = 0
        self.band = search.START_BAND
        self.steps = 0
        self.visited = [search.START_BAND]
        self.search_failed = False
        self.lock = False
        self.inwin_run = 0
        self.window = [True] * LOSS_WINDOW
        self.whi_run = 0
        self.wlo_run = 0
        self.lol_count = 0
        self.ref_lost = True
        self.sync = [(False, False, False, False)] * 2
        self.refok_sync = [False, False]
        self.restart_trim = False

    @property
    def code(self):
        return self.trim.code

    @property
    def settled(self):
        return self.trim.settled

    @property
    def saturated(self):
        return self.trim.saturated

    @property
    def state_name(self):
        return STATE_NAMES[self.state]

    @property
    def enables(self):
        return ENABLES.get(self.state, ALL_ON)

    def _lose_lock(self):
        if self.state in (TRIM, LOCKED, HOLD):
            self.lol_count = min(self.lol_count + 1, LOL_COUNT_TOP)
        self.lock = False
        self.state = ACQUIRE
        self.inwin_run = 0

    def step(self, outputs):
        """One CLK75 edge; outputs holds the plant's whi, wlo, inwin, refok, arb."""
        whi, wlo, inwin, arb = self.sync[1]
        refok_synced = self.refok_sync[1]
        self.sync = [(outputs.whi, outputs.wlo, outputs.inwin, outputs.arb), self.sync[0]]
        self.refok_sync = [outputs.refok, self.refok_sync[0]]

        # trim, on the state before this edge
        trimming = self.state in (TRIM, LOCKED)
        self.trim.step(arb, trimming, self.fallback, self.restart_trim)
        self.restart_trim = False

        # sequencer
        state = self.state
        if state == OFF:
            self.state, self.count = BIAS, 0
        elif state == BIAS:
            self.count += 1
            if self.count == BIAS_CYCLES:
                self.state, self.count = VCO, 0
        elif state == VCO:
            self.count += 1
            if self.count == VCO_CYCLES:
                self.state, self.count, self.steps = SEARCH, 0, 0
                self.band = search.START_BAND
                self.visited = [self.band]
        elif state == SEARCH and not self.search_failed:
            self.count += 1
            if self.count == SEARCH_WAIT:
                self.count = 0
                band, failed = search.next_band(self.band, whi, wlo, self.steps)
                if failed:
                    self.search_failed = True
                elif band == self.band:
                    self.state, self.inwin_run = ACQUIRE, 0
                else:
                    self.band, self.steps = band, self.steps + 1
                    self.visited.append(band)
        elif state == ACQUIRE:
            self.inwin_run = self.inwin_run + 1 if inwin else 0
            if self.inwin_run == LOCK_SAMPLES:
                self.lock = True
                self.window = [True] * LOSS_WINDOW
                self.state = HOLD if self.fallback else TRIM
        elif state in (TRIM, LOCKED, HOLD):
            self.window = self.window[1:] + [inwin]
            if self.window.count(False) >= LOSS_MISSES:
                self._lose_lock()
            elif self.fallback:
                self.state = HOLD
            else:
                self.state = LOCKED if (self.trim.settled or self.trim.saturated) else TRIM

        # re-band on a persistent WHI or WLO after the search
        if state in (ACQUIRE, TRIM, LOCKED, HOLD):
            self.whi_run = min(self.whi_run + 1, PERSIST_CYCLES) if whi else 0
            self.wlo_run = min(self.wlo_run + 1, PERSIST_CYCLES) if wlo else 0
            if PERSIST_CYCLES in (self.whi_run, self.wlo_run) and not self.search_failed:
                band = self.band + (1 if self.whi_run == PERSIST_CYCLES else -1)
                if 0 <= band < search.BANDS:
                    self._lose_lock()
                    self.band = band
                    self.visited.append(band)
                    self.restart_trim = True
                else:
                    self.search_failed = True
                self.whi_run = self.wlo_run = 0
        else:
            self.whi_run = self.wlo_run = 0

        # reference lost while the clock stood
        if self.ref_lost and self.state in (TRIM, LOCKED, HOLD):
            self._lose_lock()
        if self.ref_lost and refok_synced:
            self.ref_lost = False
        if not outputs.refok:
            self.ref_lost = True
            self.lock = False
