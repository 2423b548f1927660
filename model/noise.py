# ----------------------------------------------------------------------------
# noise.py  Phase noise by source and integrated jitter
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from model import phase_domain

RATIO = phase_domain.RATIO
F_REF = phase_domain.F_REF

# stated reference phase noise (offset Hz, dBc/Hz), flat above the last point
REFERENCE_POINTS = ((1e4, -135.0), (1e5, -150.0), (1e6, -155.0))

JITTER_LOW_HZ  = 1e4
JITTER_HIGH_HZ = 40e6

KICK_SKIP = 5     # crossings left out after a kick while the amplitude settles
KICK_FIT  = 6     # crossings fitted on each side of a kick


def _positive(values, name):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError(f"{name} must hold positive finite values")
    return array


def _spectrum(values, freqs, name):
    array = np.asarray(values, dtype=float)
    if array.shape != freqs.shape or not np.all(np.isfinite(array)) or np.any(array < 0):
        raise ValueError(f"{name} must hold one finite, non-negative value a frequency")
    return array


# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------

def read_spectrum(path, least=8):
    """Frequencies and density (unit/rtHz) from `wrdata FILE onoise_spectrum`.

    A missing file, a non-numeric row, a column count other than two, too few
    rows, frequencies that do not rise or a negative or non-finite density
    raise ValueError."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the noise output ({error.strerror})") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a numeric row: {line.strip()!r}") from None
        if len(row) != 2:
            raise ValueError(f"{path}:{number}: {len(row)} columns, a noise output has 2")
        rows.append(row)
    if len(rows) < least:
        raise ValueError(f"{path}: {len(rows)} noise points, at least {least} needed")
    data = np.array(rows)
    freqs, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(freqs > 0)) or np.any(np.diff(freqs) <= 0):
        raise ValueError(f"{path}: frequencies are not positive and rising")
    if np.any(density < 0):
        raise ValueError(f"{path}: a noise density is negative")
    return freqs, density


# ----------------------------------------------------------------------------
# Spectra on a common grid
# ----------------------------------------------------------------------------

def interpolate_psd(freqs, known_freqs, known_psd):
    """A power spectral density at `freqs`, linear in log-log between the
    known points. Frequencies outside the known span raise ValueError."""
    freqs = _positive(freqs, "frequencies")
    known_freqs = _positive(known_freqs, "known frequencies")
    known_psd = _positive(known_psd, "known spectral density")
    if known_freqs.shape != known_psd.shape or known_freqs.ndim != 1 or known_freqs.size < 2:
        raise ValueError("need at least two known frequencies with one density each")
    if np.any(np.diff(known_freqs) <= 0):
        raise ValueError("known frequencies are not strictly increasing")
    if freqs.min() < known_freqs[0] * (1 - 1e-9) or freqs.max() > known_freqs[-1] * (1 + 1e-9):
        raise ValueError(f"frequencies {freqs.min():.3g} to {freqs.max():.3g} Hz lie outside "
                         f"the known {known_freqs[0]:.3g} to {known_freqs[-1]:.3g} Hz")
    return np.exp(np.interp(np.log(freqs), np.log(known_freqs), np.log(known_psd)))


def reference_dbc(freqs):
    """Stated reference phase noise L(f) in dBc/Hz, from 10 kHz up."""
    freqs = _positive(freqs, "frequencies")
    if freqs.min() < REFERENCE_POINTS[0][0] * (1 - 1e-9):
        raise ValueError(f"the reference is stated from {REFERENCE_POINTS[0][0]:.0f} Hz only")
    offsets = np.log10([point[0] for point in REFERENCE_POINTS])
    levels = [point[1] for point in REFERENCE_POINTS]
    return np.interp(np.log10(freqs), offsets, levels)


# ----------------------------------------------------------------------------
# Oscillator impulse sensitivity
# ----------------------------------------------------------------------------

def isf_from_kicks(crossings, kick_times, charge, skip=KICK_SKIP, fit=KICK_FIT):
    """Phase (rad) of each kick in the cycle and the phase step it caused
    per unit charge (rad/C).

    `crossings` are the rising zero crossings of the differential tank
    voltage. A line through the `fit` crossings before a kick and one through
    the `fit` crossings that follow it, `skip` crossings later, give the
    shift of the edges. Earlier edges after the kick count as a phase
    advance (positive)."""
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if crossings.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise ValueError("crossings and kick times must be non-empty lists")
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(kicks))):
        raise ValueError("crossings or kick times hold a non-finite value")
    if np.any(np.diff(crossings) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("crossings and kick times must be strictly increasing")
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError(f"kick charge {charge!r} is not a non-zero number")

    bounds = np.concatenate(([-math.inf], kicks, [math.inf]))
    phases, sensitivities = [], []
    for index, kick in enumerate(kicks):
        before = crossings[(crossings > bounds[index]) & (crossings < kick)]
        after = crossings[(crossings > kick) & (crossings < bounds[index + 2])]
        if before.size < fit or after.size < skip + fit:
            raise ValueError(f"kick {index} at {kick:.6g} s has {before.size} crossings before "
                             f"and {after.size} after, fewer than {fit} and {skip + fit}")

        # one line on each side, on a common edge count
        count_before = np.arange(-fit, 0)
        count_after = np.arange(skip, skip + fit)
        period, start_before = np.polyfit(count_before, before[-fit:], 1)
        _, start_after = np.polyfit(count_after, after[skip:skip + fit], 1)
        if not period > 0:
            raise ValueError(f"the crossings before kick {index} do not advance")
        step = 2 * math.pi * (start_before - start_after) / period
        phases.append(2 * math.pi * ((kick - before[-1]) / period % 1.0))
        sensitivities.append(step / charge)
    return np.array(phases), np.array(sensitivities)


def drift_free_crossings(kicked, reference):
    """Crossings of a kicked copy with the drift of an unkicked twin removed.

    Both copies start together, so crossing k of one matches crossing k of
    the other. Each kicked crossing keeps its offset from the twin's crossing
    and moves onto a uniform grid at the twin's mean period."""
    kicked = np.asarray(kicked, dtype=float)
    reference = np.asarray(reference, dtype=float)
    count = min(kicked.size, reference.size)
    if kicked.ndim != 1 or reference.ndim != 1 or count < 3:
        raise ValueError("need at least three crossings of each copy")
    if abs(kicked.size - reference.size) > 1:
        raise ValueError(f"{kicked.size} crossings against {reference.size}: the copies "
                         f"do not run together")
    kicked, reference = kicked[:count], reference[:count]
    if not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(reference))) \
            or np.any(np.diff(reference) <= 0):
        raise ValueError("crossings must be finite and strictly increasing")
    period = (reference[-1] - reference[0]) / (count - 1)
    offsets = kicked - reference
    if np.max(np.abs(offsets)) > period / 4:
        raise ValueError(f"the copies drift apart by {np.max(np.abs(offsets)) / period:.2f} "
                         f"of a cycle")
    return reference[0] + period * np.arange(count) + offsets


def periodic_interp(phases, known_phases, known_values):
    """Values of a 2 pi periodic function at `phases` from samples."""
    known_phases = np.mod(np.asarray(known_phases, dtype=float), 2 * math.pi)
    known_values = np.asarray(known_values, dtype=float)
    if known_phases.ndim != 1 or known_phases.shape != known_values.shape or known_phases.size < 4:
        raise ValueError("need at least four samples of phase and value")
    order = np.argsort(known_phases)
    return np.interp(np.mod(phases, 2 * math.pi), known_phases[order], known_values[order],
                     period=2 * math.pi)


def oscillator_phase(freqs, sensitivity, psd, white_psd, nodes=2, dc_gain=None):
    """Open-loop phase noise S_phi(f) (rad^2/Hz, one-sided) of the oscillator.

    `sensitivity` (rad/C) and the rows of `psd` (A^2/Hz of the noise current
    into the tank node, one row a bias point) are taken at the same points
    of the cycle. Noise near DC reaches the phase through the mean of the
    sensitivity weighted by the noise amplitude, and the white noise near
    the harmonics through the rest of its mean square. `nodes` counts the
    tank nodes that carry the same noise half a cycle apart. A measured
    `dc_gain` (rad/C, the phase drift per unit of steady current) replaces
    the mean of the sensitivity near DC."""
    freqs = _positive(freqs, "frequencies")
    sensitivity = np.asarray(sensitivity, dtype=float)
    psd = np.asarray(psd, dtype=float)
    white_psd = np.asarray(white_psd, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size < 4 or not np.all(np.isfinite(sensitivity)):
        raise ValueError("need at least four finite sensitivities")
    if psd.shape != (sensitivity.size, freqs.size) or white_psd.shape != sensitivity.shape:
        raise ValueError(f"noise has shape {psd.shape} and {white_psd.shape}, expected "
                         f"({sensitivity.size}, {freqs.size}) and ({sensitivity.size},)")
    if not (np.all(np.isfinite(psd)) and np.all(np.isfinite(white_psd))) \
            or np.any(psd < 0) or np.any(white_psd < 0):
        raise ValueError("noise densities must be finite and non-negative")
    if not (isinstance(nodes, int) and nodes >= 1):
        raise ValueError(f"node count {nodes!r} must be a whole number of at least 1")

    near_dc = sensitivity
    if dc_gain is not None:
        if not (isinstance(dc_gain, (int, float)) and math.isfinite(dc_gain)):
            raise ValueError(f"DC gain {dc_gain!r} is not a finite number")
        near_dc = sensitivity - np.mean(sensitivity) + dc_gain
    baseband = np.mean(near_dc[:, None] * np.sqrt(psd), axis=0) ** 2
    harmonics = np.mean(sensitivity**2 * white_psd) - np.mean(sensitivity * np.sqrt(white_psd))**2
    return nodes * (baseband + harmonics) / (2 * math.pi * freqs) ** 2


# ----------------------------------------------------------------------------
# Sources at the output
# ----------------------------------------------------------------------------

def output_phase_noise(freqs, filt, icp, kvco, reset_pulse, pump_psd, vctrl_psd, oscillator_psd,
                       ratio=RATIO, f_ref=F_REF):
    """Output phase noise S_phi (rad^2/Hz, one-sided) by source, closed loop.

    pump_psd is the pump's output current noise with UP and DN on (A^2/Hz),
    which flows for the reset pulse of every cycle. vctrl_psd is the noise at
    VCTRL with the pump open (V^2/Hz), and oscillator_psd the free-running
    oscillator's phase noise (rad^2/Hz)."""
    freqs = _positive(freqs, "frequencies")
    pump_psd = _spectrum(pump_psd, freqs, "pump noise")
    vctrl_psd = _spectrum(vctrl_psd, freqs, "VCTRL noise")
    oscillator_psd = _spectrum(oscillator_psd, freqs, "oscillator phase noise")
    for name, value in (("icp", icp), ("kvco", kvco), ("reset pulse", reset_pulse)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")
    if reset_pulse * f_ref >= 1:
        raise ValueError(f"reset pulse {reset_pulse!r} s is not shorter than the reference period")

    gain = phase_domain.open_loop(freqs, filt, icp, kvco, ratio, f_ref)
    passed = np.abs(ratio * gain / (1 + gain)) ** 2
    rejected = np.abs(1 / (1 + gain)) ** 2
    reference = 2 * 10 ** (reference_dbc(freqs) / 10)
    pump = pump_psd * reset_pulse * f_ref * (2 * math.pi / icp) ** 2
    return {
        "reference": passed * reference,
        "pump": passed * pump,
        "filter": rejected * vctrl_psd * (kvco / freqs) ** 2,
        "oscillator": rejected * oscillator_psd,
    }


def jitter(freqs, phase_psd, f_carrier, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """RMS jitter (s) from S_phi (rad^2/Hz, one-sided) between `low` and `high`."""
    freqs = _positive(freqs, "frequencies")
    phase_psd = _spectrum(phase_psd, freqs, "phase noise")
    if not (math.isfinite(f_carrier) and f_carrier > 0):
        raise ValueError(f"carrier {f_carrier!r} is not a positive number")
    if not low < high or freqs[0] > low * (1 + 1e-9) or freqs[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum does not span {low:.3g} to {high:.3g} Hz")
    grid = np.geomspace(low, high, 4000)
    density = interpolate_psd(grid, freqs, np.maximum(phase_psd, 1e-300))
    power = float(np.sum(0.5 * (density[1:] + density[:-1]) * np.diff(grid)))
    return math.sqrt(power) / (2 * math.pi * f_carrier)
