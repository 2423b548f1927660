# ----------------------------------------------------------------------------
# time_domain.py  Loop stepped once a reference cycle
# ----------------------------------------------------------------------------
import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg

from model import search
from model.phase_domain import F_REF, RATIO, Filter, state_matrix
from model.trim_rule import MID_CODE

T_REF = 1 / F_REF
CLK75 = 2 * T_REF        # the controller's clock, one Plant.clock call
REFOK_EDGES = 3          # FB edges with no REF edge that drop REFOK
FLOOR_HZ = 1e6           # the oscillator never runs slower than this off its curve


@dataclass(frozen=True)
class LoopParameters:
    voltages: tuple           # tuning points (V)
    frequencies: tuple        # 8 bands x points (Hz), or a function of the band
    icp: float                # DN current, and UP at code 8 with no mismatch (A)
    dac_lsb: float            # UP current a DAC code (A)
    reset_pulse: float        # PFD reset pulse T_D (s)
    filt: Filter              # loop filter without the varactor
    load: float               # varactor load on VCTRL (F)
    wlo_trip: float = search.WLO_TRIP_V
    whi_trip: float = search.WHI_TRIP_V
    window: float = 0.5e-9    # INWIN when REF and FB lie within this (s)
    arbiter_offset: float = 0.0
    mismatch: float = 0.0     # UP over DN at code 8, less one
    leak: float = 0.0         # current drawn from VCTRL to VSS (A)
    arbiter_noise: float = 0.0
    supply: float = 1.2
    up_headroom: float = 0.0  # VDD - VCP below which UP falls in proportion (V)

    def check(self):
        """The voltages and a lookup from band to curve; raise ValueError on a
        value that cannot be run.

        As in search.band_search, the frequencies may be a function that
        returns one band's curve, so that a bench measures only the bands the
        controller visits. Each such curve is checked when it is first asked
        for."""
        if callable(self.frequencies):
            voltages, curve_of = search.visited_curves(self.voltages, self.frequencies)
        else:
            voltages, frequencies = search.check_curves(self.voltages, self.frequencies)
            curve_of = frequencies.__getitem__
        if not isinstance(self.filt, Filter):
            raise ValueError(f"filter {self.filt!r} is not a Filter")
        positive = ("icp", "dac_lsb", "reset_pulse", "window", "supply")
        for name in positive:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} {value!r} must be a positive number")
        for name in ("load", "arbiter_noise", "up_headroom"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} {value!r} must be a number not below zero")
        for name in ("wlo_trip", "whi_trip", "arbiter_offset", "mismatch", "leak"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ValueError(f"{name} {value!r} must be a finite number")
        if self.wlo_trip >= self.whi_trip:
            raise ValueError(f"WLO trip {self.wlo_trip} V is not below WHI trip {self.whi_trip} V")
        return voltages, curve_of


@dataclass(frozen=True)
class Outputs:
    """The plant's outputs of one CLK75 cycle, as the controller reads them."""
    whi: bool
    wlo: bool
    inwin: bool
    refok: bool
    arb: bool


# ----------------------------------------------------------------------------
# Filter stepped over one reference period
# ----------------------------------------------------------------------------

def filter_matrices(filt, load, period=T_REF):
    """Discrete filter over one period for x = (V1, VCP, VCTRL) and u = leak.

    Returns (phi, gamma, integral) with x' = phi x + gamma u after the period
    and the integral of VCTRL over it equal to integral . (x, u). Pump charge
    enters VCP at the start of the period."""
    loaded = filt.loaded(load)
    a = state_matrix(loaded, icp=0.0, kvco=0.0)[1:, 1:]
    b = np.array([0.0, 0.0, -1 / loaded.c3])

    # Van Loan: one exponential gives the step and its integral
    z = np.zeros((4, 4))
    z[:3, :3] = a
    z[:3, 3] = b
    w = np.zeros((8, 8))
    w[:4, :4] = z
    w[:4, 4:] = np.eye(4)
    e = linalg.expm(w * period)
    phi = e[:3, :3]
    gamma = e[:3, 3]
    integral = e[2, 4:8]
    return phi, gamma, integral


# ----------------------------------------------------------------------------
# Analog side
# ----------------------------------------------------------------------------

class Plant:
    """PFD, pump with DAC, filter, oscillator, divider, comparators, lock
    window and arbiter, stepped a reference period at a time.

    The bench may change mismatch, frequency_scale (temperature drift of the
    tank) and arbiter_noise between calls.
    """

    def __init__(self, params, seed=1):
        voltages, self.curve_of = params.check()
        self.params = params
        self.voltages = [float(v) for v in voltages]
        self.curves = {}
        self.rng = np.random.default_rng(seed)
        self.c2 = params.filt.c2
        self.phi, self.gamma, self.integral = filter_matrices(params.filt, params.load)

        self.mismatch = params.mismatch
        self.arbiter_noise = params.arbiter_noise
        self.frequency_scale = 1.0

        # filter discharged, divider parked
        self.x = [0.0, 0.0, 0.0]
        self.charge = 0.0
        self.remaining = None
        self.time = 0.0
        self.up = self.dn = False
        self.up_since = self.dn_since = 0.0
        self.mark = 0.0
        self.fb_without_ref = 0
        self.refok = True
        self.inwin = False
        self.error = None
        self.errors = []
        self.fb_edges = 0
        self.ref_edges = 0

    # ---- oscillator

    def frequency(self, band, vctrl):
        """Oscillator frequency on the band's curve, extended by its end slopes."""
        curve = self.curves.get(band)
        if curve is None:
            curve = self.curves[band] = [float(f) for f in self.curve_of(band)]
        volts = self.voltages
        k = min(max(bisect.bisect_right(volts, vctrl) - 1, 0), len(volts) - 2)
        slope = (curve[k + 1] - curve[k]) / (volts[k + 1] - volts[k])
        f = curve[k] + slope * (vctrl - volts[k])
        return max(f * self.frequency_scale, FLOOR_HZ)

    @property
    def vctrl(self):
        return self.x[2]

    def up_current(self, code):
        p = self.params
        current = p.icp * (1 + self.mismatch) + (code - MID_CODE) * p.dac_lsb
        if p.up_headroom > 0:
            current *= min(max(p.supply - self.x[1], 0.0) / p.up_headroom, 1.0)
        return current

    # ---- one reference period

    def period(self, band, code, enables, reference=True):
        """Advance one REF period starting at a REF edge (when reference is set)."""
        p = self.params
        start, end = self.time, self.time + T_REF
        pumping = enables.bias and enables.pfd and enables.cp
        i_up = max(self.up_current(code), 0.0) if pumping else 0.0
        i_dn = p.icp if pumping else 0.0

        # oscillator over the period, from the VCTRL it sees
        x = self.x
        vctrl_mean = (sum(self.integral[j] * x[j] for j in range(3))
                      + self.integral[3] * p.leak) / T_REF
        running = enables.bias and enables.vco and enables.div
        f = self.frequency(band, vctrl_mean) if running else 0.0
        if not running:
            self.remaining = None
        elif self.remaining is None:
            self.remaining = float(self.rng.uniform(0.0, RATIO))

        # edges in time order
        edges = []
        if reference:
            edges.append((start, "ref"))
        if running:
            t = start + self.remaining / f
            while t < end:
                edges.append((t, "fb"))
                t += RATIO / f
            self.remaining = (t - end) * f

        # PFD and pump
        charge = 0.0
        self.error = None
        for t, kind in sorted(edges):
            charge += (i_up * self.up - i_dn * self.dn) * (t - self.mark)
            self.mark = t
            if kind == "ref":
                self.ref_edges += 1
                self.fb_without_ref = 0
                self.refok = True
                if self.dn:
                    self.error = self.dn_since - t
                    charge += (i_up - i_dn) * p.reset_pulse
                    self.dn = False
                else:
                    self.up, self.up_since = True, t
            else:
                self.fb_edges += 1
                self.fb_without_ref += 1
                if self.fb_without_ref >= REFOK_EDGES:
                    self.refok = False
                if self.up:
                    self.error = t - self.up_since
                    charge += (i_up - i_dn) * p.reset_pulse
                    self.up = False
                else:
                    self.dn, self.dn_since = True, t
        charge += (i_up * self.up - i_dn * self.dn) * (end - self.mark)
        self.mark = end
        if not pumping:
            charge = 0.0

        # lock window on the latest REF and FB pair
        if reference:
            self.inwin = self.error is not None and abs(self.error) < p.window
            self.errors.append(self.error)

        # filter: the period's charge enters VCP, then the period elapses
        x = [x[0], x[1] + charge / self.c2, x[2]]
        self.x = [min(max(sum(self.phi[i][j] * x[j] for j in range(3)) + self.gamma[i] * p.leak,
                          0.0), p.supply) for i in range(3)]
        self.time = end

    # ---- one CLK75 cycle

    def clock(self, band, code, enables, reference=True):
        """Two REF periods with the logic's BAND, DAC code and enables (the
        Enables of model/sequencer.py, or any record with its fields).

        ARB is the arbiter's decision on the first REF edge, the one inside
        CLK75's high phase: set when UP rose first (REF led FB)."""
        if not (0 <= band < search.BANDS and 0 <= code <= 15):
            raise ValueError(f"band {band} or code {code} out of range")
        self.period(band, code, enables, reference)
        first = self.error
        self.period(band, code, enables, reference)
        if first is None:
            arb = self.up and not self.dn
        else:
            noise = self.rng.normal(0.0, self.arbiter_noise) if self.arbiter_noise else 0.0
            arb = first + self.params.arbiter_offset + noise > 0
        compare = enables.bias and enables.cmp
        return Outputs(whi=bool(compare and self.vctrl > self.params.whi_trip),
                       wlo=bool(compare and self.vctrl < self.params.wlo_trip),
                       inwin=bool(self.inwin), refok=bool(self.refok), arb=bool(arb))


def preset(plant, band, vctrl, error, offset=0.0):
    """Put a running plant near lock: every filter node `offset` below
    `vctrl` and the next FB edge `error` seconds after the next REF edge
    (0 < error < T_REF)."""
    if not 0 < error < T_REF:
        raise ValueError(f"error {error!r} must lie inside one reference period")
    level = vctrl - offset
    plant.x = [level, level, level]
    plant.remaining = error * plant.frequency(band, level)
    plant.up = plant.dn = False
    plant.mark = plant.time
