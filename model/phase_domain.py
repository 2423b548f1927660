# ----------------------------------------------------------------------------
# phase_domain.py  Linear phase-domain model of the loop
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

F_REF = 150e6
RATIO = 32
FIT_TOLERANCE = 0.02     # largest relative misfit of a fitted filter impedance


@dataclass(frozen=True)
class Filter:
    r1: float     # zero resistor (ohm)
    c1: float     # integrating capacitor (F)
    c2: float     # ripple capacitor at VCP (F)
    r2: float     # second-pole resistor (ohm)
    c3: float     # capacitor at VCTRL (F)

    def loaded(self, load):
        """The filter with the oscillator's VCTRL load added to C3."""
        return Filter(self.r1, self.c1, self.c2, self.r2, self.c3 + load)

    def values(self):
        return np.array([self.r1, self.c1, self.c2, self.r2, self.c3])


def _check_filter(filt):
    if not isinstance(filt, Filter) or not np.all(np.isfinite(filt.values())) \
            or np.any(filt.values() <= 0):
        raise ValueError(f"filter {filt!r} must hold five positive values")


# ----------------------------------------------------------------------------
# Filter impedances
# ----------------------------------------------------------------------------

def impedances(filt, freqs):
    """Z11 = V(VCP)/I and Z21 = V(VCTRL)/I for a current I into VCP."""
    _check_filter(filt)
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    y_zero = 1 / (filt.r1 + 1 / (s * filt.c1))
    y_out = 1 / (filt.r2 + 1 / (s * filt.c3))
    z11 = 1 / (s * filt.c2 + y_zero + y_out)
    z21 = z11 / (1 + s * filt.r2 * filt.c3)
    return z11, z21


def fit_filter(freqs, z11, z21, guess):
    """Element values whose impedances match the measured Z11 and Z21.

    Raises ValueError on bad input or when the best fit misses a point by
    more than FIT_TOLERANCE."""
    _check_filter(guess)
    freqs = np.asarray(freqs, dtype=float)
    z11 = np.asarray(z11, dtype=complex)
    z21 = np.asarray(z21, dtype=complex)
    if freqs.ndim != 1 or freqs.size < 8 or z11.shape != freqs.shape or z21.shape != freqs.shape:
        raise ValueError("need at least 8 frequencies with one Z11 and one Z21 each")
    if not (np.all(np.isfinite(freqs)) and np.all(freqs > 0)
            and np.all(np.isfinite(z11)) and np.all(np.isfinite(z21))
            and np.all(z11 != 0) and np.all(z21 != 0)):
        raise ValueError("filter impedances hold a zero or non-finite value")

    def misfit(logs):
        model11, model21 = impedances(Filter(*np.exp(logs)), freqs)
        ratio = np.concatenate([np.log(model11 / z11), np.log(model21 / z21)])
        return np.concatenate([ratio.real, ratio.imag])

    result = optimize.least_squares(misfit, np.log(guess.values()), method="lm")
    worst = float(np.max(np.abs(misfit(result.x))))
    if not result.success or worst > FIT_TOLERANCE:
        raise ValueError(f"filter fit misses the measured impedance by {worst:.3f} (log ratio)")
    return Filter(*np.exp(result.x))


# ----------------------------------------------------------------------------
# Open loop
# ----------------------------------------------------------------------------

def open_loop(freqs, filt, icp, kvco, ratio=RATIO, f_ref=F_REF):
    """T(s) = Icp/2pi * Z21(s) * 2pi Kvco/s / N * exp(-s T_ref/2)."""
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    _, z21 = impedances(filt, freqs)
    return icp / (2 * math.pi) * z21 * 2 * math.pi * kvco / s / ratio * np.exp(-s / (2 * f_ref))


def margins(filt, icp, kvco, ratio=RATIO, f_ref=F_REF):
    """Unity-gain frequency (Hz) of T and the phase margin there (degrees)."""
    for name, value in (("icp", icp), ("kvco", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")

    def log_gain(log_f):
        return math.log(abs(open_loop([math.exp(log_f)], filt, icp, kvco, ratio, f_ref)[0]))

    low, high = math.log(1e3), math.log(f_ref / 2)
    if log_gain(low) <= 0 or log_gain(high) >= 0:
        raise ValueError("the open-loop gain does not cross unity below half the reference")
    crossing = math.exp(optimize.brentq(log_gain, low, high, xtol=1e-9))
    phase = np.angle(open_loop([crossing], filt, icp, kvco, ratio, f_ref)[0], deg=True)
    return crossing, 180 + float(phase)


# ----------------------------------------------------------------------------
# Time response
# ----------------------------------------------------------------------------

def state_matrix(filt, icp, kvco, ratio=RATIO, f_ref=F_REF):
    """dx/dt = A x with x = (e, V1, VCP, VCTRL), voltages from the lock point.

    e is the FB edge less the REF edge (s), so a positive e asks for UP. The
    pump gives Icp e f_ref on average, and the oscillator moves e by
    -Kvco VCTRL / (N f_ref) a second."""
    _check_filter(filt)
    r1, c1, c2, r2, c3 = filt.values()
    return np.array([
        [0.0,              0.0,          0.0,                       -kvco / (ratio * f_ref)],
        [0.0,              -1 / (r1 * c1), 1 / (r1 * c1),            0.0],
        [icp * f_ref / c2, 1 / (r1 * c2),  -(1 / r1 + 1 / r2) / c2,  1 / (r2 * c2)],
        [0.0,              0.0,          1 / (r2 * c3),             -1 / (r2 * c3)],
    ])


def slow_mode_offset(filt, icp, kvco, phase_error, ratio=RATIO, f_ref=F_REF):
    """Offset below the lock voltage, shared by V1, VCP and VCTRL at the start,
    that leaves no slow (real, smallest) mode in the response to `phase_error`."""
    if not math.isfinite(phase_error):
        raise ValueError(f"phase error {phase_error!r} is not finite")
    eigenvalues, right = linalg.eig(state_matrix(filt, icp, kvco, ratio, f_ref))
    left = linalg.inv(right)
    real = np.flatnonzero(np.abs(eigenvalues.imag) < 1e-9 * np.abs(eigenvalues))
    if real.size == 0:
        raise ValueError("the loop has no real mode")
    slow = real[np.argmin(np.abs(eigenvalues[real]))]
    weights = left[slow]
    return float(np.real(weights[0] * phase_error / np.sum(weights[1:])))


def response(filt, icp, kvco, phase_error, offset, times, ratio=RATIO, f_ref=F_REF):
    """Phase error at `times` from e = phase_error and every filter node
    `offset` below the lock point."""
    matrix = state_matrix(filt, icp, kvco, ratio, f_ref)
    start = np.array([phase_error, -offset, -offset, -offset])
    return np.array([(linalg.expm(matrix * t) @ start)[0] for t in np.asarray(times, dtype=float)])


# ----------------------------------------------------------------------------
# Closed loop
# ----------------------------------------------------------------------------

def closed_loop(freqs, filt, icp, kvco, ratio=RATIO, f_ref=F_REF):
    """T/(1+T), the output phase over N times the reference phase."""
    gain = open_loop(freqs, filt, icp, kvco, ratio, f_ref)
    return gain / (1 + gain)


def closed_loop_bandwidth(filt, icp, kvco, ratio=RATIO, f_ref=F_REF, points=2000):
    """Highest frequency (Hz) at which |T/(1+T)| falls through -3 dB."""
    for name, value in (("icp", icp), ("kvco", kvco)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")
    level = 1 / math.sqrt(2)

    def excess(log_f):
        return abs(closed_loop([math.exp(log_f)], filt, icp, kvco, ratio, f_ref)[0]) - level

    grid = np.linspace(math.log(1e3), math.log(f_ref / 2), points)
    above = np.flatnonzero([excess(value) > 0 for value in grid])
    if above.size == 0 or above[0] != 0 or above[-1] == grid.size - 1:
        raise ValueError("the closed-loop gain does not fall through -3 dB below half the reference")
    last = above[-1]
    return math.exp(optimize.brentq(excess, grid[last], grid[last + 1], xtol=1e-9))


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def spur_dbc(times, current, filt, kvco, f_ref=F_REF):
    """Sideband at f_ref from the pump current of one locked cycle.

    `times` spans exactly one reference period. The peak amplitude of the
    current's Fourier term at f_ref passes through Z21 to VCTRL and
    modulates the oscillator, giving 20 log10(Kvco |V1| / 2 f_ref)."""
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if times.ndim != 1 or times.size < 16 or current.shape != times.shape:
        raise ValueError("need at least 16 samples of time and current of one shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(current))):
        raise ValueError("pump current holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise ValueError("time is not strictly increasing")
    span = times[-1] - times[0]
    if abs(span * f_ref - 1) > 1e-3:
        raise ValueError(f"the record spans {span * f_ref:.4f} reference periods, not one")
    if not (math.isfinite(kvco) and kvco > 0):
        raise ValueError(f"kvco {kvco!r} is not a positive number")
    phasor = current * np.exp(-2j * math.pi * f_ref * (times - times[0]))
    term = 2 * f_ref * np.sum(0.5 * (phasor[1:] + phasor[:-1]) * np.diff(times))
    if term == 0:
        raise ValueError("the pump current has no component at the reference frequency")
    _, z21 = impedances(filt, [f_ref])
    return 20 * math.log10(kvco * abs(term * z21[0]) / (2 * f_ref))
