# ----------------------------------------------------------------------------
# measure.py  Waveform measurements for the PLL testbenches
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

TAIL_SAMPLES    = 8      # samples averaged for the final error
HOLD_SAMPLES    = 64     # settled samples needed to call a run locked
CORRECTION      = 0.5    # final error must be below this share of the first error
FLATNESS        = 0.25   # tail slope must be below this share of the mean slope


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _vector(values, name):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        bad = int(np.flatnonzero(~np.isfinite(array))[0])
        raise ValueError(f"{name} holds a non-finite value at index {bad}")
    return array


def _increasing(values, name):
    array = _vector(values, name)
    steps = np.diff(array)
    if np.any(steps <= 0):
        bad = int(np.flatnonzero(steps <= 0)[0])
        raise ValueError(f"{name} is not strictly increasing at index {bad + 1} "
                         f"({array[bad]!r} then {array[bad + 1]!r})")
    return array


def _waveform(time, values, name):
    time = _increasing(time, f"{name} time")
    values = _vector(values, name)
    if values.size != time.size:
        raise ValueError(f"{name} has {values.size} samples against {time.size} time points")
    if time.size < 2:
        raise ValueError(f"{name} needs at least two samples")
    return time, values


def _window(time, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {start!r} to {stop!r} is empty or not finite")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} s lies outside the record "
                         f"{time[0]:.6g} to {time[-1]:.6g} s")


def _integral(time, values, start, stop):
    # Piecewise-linear integral, exact for partial segments at both ends
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    points = np.concatenate(([start], time[first:last], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)],
                              values[first:last],
                              [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)))


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, count):
    """Read `count` vectors from an ngspice wrdata file.

    Both layouts are accepted: a time column before every vector (the default)
    and a single time column (wr_singlescale). A header line of vector names
    (wr_vecnames) is skipped. Returns the time and a list of `count` arrays.
    """
    if path is None:
        raise ValueError("wrdata path is missing")
    if not isinstance(count, int) or count < 1:
        raise ValueError(f"vector count must be a whole number of at least 1, got {count!r}")
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    # numeric rows
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            if number == 1 and not any(_is_number(field) for field in fields):
                continue
            raise ValueError(f"{path}:{number}: not a numeric row: {line.strip()!r}") from None
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(rows[-1])} columns where "
                             f"{len(rows[0])} were found before")
    if not rows:
        raise ValueError(f"{path}: no data")
    table = np.array(rows)

    # column layout
    columns = table.shape[1]
    time = table[:, 0]
    repeated = [index for index in range(2, columns, 2) if np.array_equal(table[:, index], time)]
    if columns == 2 * count:
        for index in range(2, columns, 2):
            if index not in repeated:
                raise ValueError(f"{path}: time column {index + 1} differs from column 1")
        vectors = [table[:, index] for index in range(1, columns, 2)]
    elif columns == count + 1:
        if columns >= 4 and columns % 2 == 0 and len(repeated) == columns // 2 - 1:
            raise ValueError(f"{path}: {columns} columns hold {columns // 2} vectors "
                             f"with their own time columns, not {count}")
        vectors = [table[:, index] for index in range(1, columns)]
    else:
        raise ValueError(f"{path}: {columns} columns do not hold {count} vectors")

    time = _increasing(time, f"{path} time")
    for index, vector in enumerate(vectors):
        _vector(vector, f"{path} vector {index + 1}")
    return time, vectors


# ----------------------------------------------------------------------------
# Edges and phase
# ----------------------------------------------------------------------------

def edges(time, values, threshold, direction="rise"):
    """Times at which `values` crosses `threshold`, by linear interpolation."""
    time, values = _waveform(time, values, "waveform")
    if not isinstance(threshold, (int, float)) or not math.isfinite(threshold):
        raise ValueError(f"threshold {threshold!r} is not a finite number")

    if direction == "rise":
        before, after = values[:-1] < threshold, values[1:] >= threshold
    elif direction == "fall":
        before, after = values[:-1] > threshold, values[1:] <= threshold
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', got {direction!r}")

    index = np.flatnonzero(before & after)
    if index.size == 0:
        raise ValueError(f"no {direction} crossing of {threshold:.6g} in the waveform")

    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(reference_edges, feedback_edges, period=None):
    """Phase error of every REF edge in seconds, FB edge time less REF edge time.

    Positive when FB lags (REF leads). Each REF edge is paired with the nearest
    FB edge, which must lie within half a REF period and serve one REF edge only.
    The period defaults to the median REF interval.
    """
    reference = _increasing(reference_edges, "REF edges")
    feedback = _increasing(feedback_edges, "FB edges")

    if period is None:
        if reference.size < 2:
            raise ValueError("one REF edge gives no period, pass it explicitly")
        period = float(np.median(np.diff(reference)))
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"REF period {period!r} is not a positive number")

    # nearest FB edge
    position = np.searchsorted(feedback, reference)
    left = np.clip(position - 1, 0, feedback.size - 1)
    right = np.clip(position, 0, feedback.size - 1)
    later = np.abs(feedback[right] - reference) < np.abs(feedback[left] - reference)
    nearest = np.where(later, right, left)
    errors = feedback[nearest] - reference

    # pairing checks
    unpaired = np.flatnonzero(np.abs(errors) >= period / 2)
    if unpaired.size:
        edge = unpaired[0]
        raise ValueError(f"REF edge {edge} at {reference[edge]:.6g} s has no FB edge "
                         f"within half a period ({period / 2:.6g} s)")
    shared = np.flatnonzero(np.diff(nearest) == 0)
    if shared.size:
        edge = shared[0]
        raise ValueError(f"REF edges {edge} and {edge + 1} pair with the same FB edge")
    return errors


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

def lock_time(times, errors, band, final=None, hold=HOLD_SAMPLES,
              tail=TAIL_SAMPLES, correction=CORRECTION, flatness=FLATNESS):
    """Time of the first sample after which the error stays within `band` of
    its final value to the end of the run, or None when the run is not locked.

    `final` defaults to the mean of the last `tail` samples. The run is not
    locked (None) when fewer than `hold` samples are settled, when the final
    error is not below `correction` times the first error, or when the trend
    over the last `hold` samples moves by half the band or more (still
    settling). A run is also rejected when that trend is not below `flatness`
    times the mean slope of the whole run. The first error and the mean slope
    tests reject a loop that never corrected its preset error and only drifts,
    so the run must start from a preset error well outside the band.
    ValueError is raised for bad inputs only.
    """
    times, errors = _waveform(times, errors, "error")
    if band is None or not (math.isfinite(band) and band > 0):
        raise ValueError(f"band {band!r} is not a positive number")
    if hold < 2 or tail < 1:
        raise ValueError(f"hold ({hold}) must be at least 2 and tail ({tail}) at least 1")
    if errors.size < max(hold, tail):
        raise ValueError(f"{errors.size} samples are fewer than hold ({hold}) or tail ({tail})")
    if final is None:
        final = float(np.mean(errors[-tail:]))
    elif not math.isfinite(final):
        raise ValueError(f"final error {final!r} is not finite")

    # settled run
    outside = np.flatnonzero(np.abs(errors - final) > band)
    start = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - start < hold:
        return None

    # start error corrected
    if abs(final) >= correction * abs(errors[0]):
        return None

    # settled samples flat
    held_times = times[-hold:] - np.mean(times[-hold:])
    tail_slope = np.polyfit(held_times, errors[-hold:], 1)[0]
    if abs(tail_slope) * (held_times[-1] - held_times[0]) >= band / 2:
        return None

    # no steady drift
    mean_slope = (final - errors[0]) / (times[-1] - times[0])
    if abs(tail_slope) >= flatness * abs(mean_slope):
        return None

    return float(times[start])


# ----------------------------------------------------------------------------
# Zero-skew code
# ----------------------------------------------------------------------------

def zero_skew_code(charges):
    """DAC code whose net pump charge per cycle at zero skew lies nearest zero.

    `charges` holds the charge of codes 0 to 15 (positive into the filter).
    ValueError is raised unless the charge rises with every code and changes
    sign inside the DAC range."""
    charges = _vector(charges, "charges")
    if charges.size != 16:
        raise ValueError(f"{charges.size} charges given, one for each of 16 codes needed")
    if not np.all(np.isfinite(charges)):
        raise ValueError("charges hold a non-finite value")
    if np.any(np.diff(charges) <= 0):
        raise ValueError("the net charge does not rise with the DAC code")
    above = np.flatnonzero(charges > 0)
    if above.size == 0 or above[0] == 0:
        raise ValueError("the net charge does not change sign inside the DAC range")
    code = int(above[0])
    return code if abs(charges[code]) < abs(charges[code - 1]) else code - 1


# ----------------------------------------------------------------------------
# Cycle counts
# ----------------------------------------------------------------------------

def cycle_counts(reference_edges, oscillator_edges):
    """Rising oscillator (or divider input) edges in every REF cycle.

    A cycle runs from one REF edge up to, not including, the next.
    """
    reference = _increasing(reference_edges, "REF edges")
    oscillator = _increasing(oscillator_edges, "oscillator edges")
    if reference.size < 2:
        raise ValueError("cycle counts need at least two REF edges")

    bounds = np.searchsorted(oscillator, reference, side="left")
    counts = np.diff(bounds)
    if not np.any(counts):
        raise ValueError("no oscillator edge between the first and last REF edge")
    return counts


def count_errors(counts, expected=32):
    counts = _vector(counts, "cycle counts")
    return int(np.count_nonzero(counts != expected))


# ----------------------------------------------------------------------------
# Pump charge and correction sign
# ----------------------------------------------------------------------------

def cycle_charges(time, current, reference_edges):
    """Net pump charge in coulombs for every REF edge (current positive into the filter).

    The window of each REF edge reaches halfway to its neighbours, because a
    DN pulse starts on the FB edge before a lagging REF edge and would be split
    by a window that opens on the edge itself. The first and last windows use
    the neighbouring interval and must lie inside the record.
    """
    time, current = _waveform(time, current, "pump current")
    reference = _increasing(reference_edges, "REF edges")
    if reference.size < 2:
        raise ValueError("cycle charges need at least two REF edges")

    middles = 0.5 * (reference[1:] + reference[:-1])
    first = reference[0] - (middles[0] - reference[0])
    last = reference[-1] + (reference[-1] - middles[-1])
    bounds = np.concatenate(([first], middles, [last]))
    _window(time, bounds[0], bounds[-1])

    return np.array([_integral(time, current, bounds[k], bounds[k + 1])
                     for k in range(reference.size)])


def pump_charges(time, vcp, zero, vctrl, r1, c_vcp, r2, bounds):
    """Net pump charge into VCP between successive `bounds`, from the current
    law at VCP: the charge on the capacitance there plus the currents through
    R1 to the zero node and through R2 to VCTRL. The oscillator's load on
    VCTRL lies beyond R2, so it drops out."""
    for name, value in (("r1", r1), ("c_vcp", c_vcp), ("r2", r2)):
        if value is None or not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value!r} is not a positive number")
    time, vcp = _waveform(time, vcp, "VCP")
    _, zero = _waveform(time, zero, "zero node")
    _, vctrl = _waveform(time, vctrl, "VCTRL")
    bounds = _increasing(bounds, "window bounds")
    if bounds.size < 2:
        raise ValueError("pump charges need at least two window bounds")
    _window(time, bounds[0], bounds[-1])
    current = (vcp - zero) / r1 + (vcp - vctrl) / r2
    stored = c_vcp * np.diff(np.interp(bounds, time, vcp))
    return stored + np.array([_integral(time, current, bounds[k], bounds[k + 1])
                              for k in range(bounds.size - 1)])


def correction_sign(phase_error):
    """Charge sign that corrects a preset phase error (FB late asks for UP, +1)."""
    if phase_error is None or not math.isfinite(phase_error) or phase_error == 0:
        raise ValueError(f"preset phase error {phase_error!r} has no sign")
    return 1 if phase_error > 0 else -1


def wrong_sign_cycles(charges, expected_sign):
    """Cycles whose net charge does not have the expected sign (zero counts as wrong)."""
    charges = _vector(charges, "cycle charges")
    if expected_sign not in (1, -1):
        raise ValueError(f"expected sign must be +1 or -1, got {expected_sign!r}")
    return int(np.count_nonzero(np.sign(charges) != expected_sign))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def average_power(time, supply_current, vdd, start, stop):
    """Mean power in watts drawn from the supply between `start` and `stop`.

    The current is the one drawn from the supply, so an ngspice source current
    i(vdd) is passed negated. `vdd` is a number or a waveform on the same time.
    """
    time, supply_current = _waveform(time, supply_current, "supply current")
    if vdd is None:
        raise ValueError("vdd is missing")
    if np.ndim(vdd) == 0:
        voltage = np.full(time.size, float(vdd))
        if not math.isfinite(voltage[0]):
            raise ValueError(f"vdd {vdd!r} is not finite")
    else:
        _, voltage = _waveform(time, vdd, "vdd")
    _window(time, start, stop)

    power = _integral(time, voltage * supply_current, start, stop) / (stop - start)
    if power < 0:
        raise ValueError(f"mean power {power:.4g} W is negative, so the supply current "
                         "sign is reversed (pass -i(vdd))")
    return power


# ----------------------------------------------------------------------------
# Comparison with the model
# ----------------------------------------------------------------------------

def final_error(errors, tail=TAIL_SAMPLES):
    """Mean of the last `tail` phase errors, the run's own lock point."""
    errors = _vector(errors, "phase errors")
    if not isinstance(tail, int) or tail < 1 or errors.size < tail:
        raise ValueError(f"{errors.size} errors cannot give a mean of the last {tail!r}")
    return float(np.mean(errors[-tail:]))


def fitted_lock_point(errors, unit, forced):
    """Lock point e_s that best fits errors = e_s + (e_0 - e_s) unit + forced in
    the least-squares sense, where e_0 is the first error, `unit` the model's
    response to a unit phase step and `forced` its response to the start's
    filter offset, all at the same REF edges."""
    errors = _vector(errors, "phase errors")
    unit = _vector(unit, "unit response")
    forced = _vector(forced, "forced response")
    if not errors.size == unit.size == forced.size:
        raise ValueError(f"{errors.size} errors, {unit.size} unit and {forced.size} forced "
                         "samples differ in number")
    if errors.size < 2 or abs(unit[0] - 1) > 1e-9:
        raise ValueError("the unit response must start at 1 and hold two samples or more")
    weight = 1 - unit
    if not np.any(weight):
        raise ValueError("the unit response never leaves 1, so no lock point can be fitted")
    residual = errors - errors[0] * unit - forced
    return float(np.sum(weight * residual) / np.sum(weight * weight))


def largest_difference(measured, predicted, step):
    """Largest |measured - predicted| as a percentage of |step|, and its index.

    Both responses are taken from the same lock point and sampled at the same
    REF edges."""
    measured = _vector(measured, "measured response")
    predicted = _vector(predicted, "model response")
    if measured.size != predicted.size:
        raise ValueError(f"{measured.size} measured samples against {predicted.size} "
                         "from the model")
    if step is None or not math.isfinite(step) or step == 0:
        raise ValueError(f"step {step!r} is not a non-zero number")
    difference = np.abs(measured - predicted)
    index = int(np.argmax(difference))
    return float(100 * difference[index] / abs(step)), index


def explained_error(charge, gain):
    """Static phase error (s, FB later positive) at which a pump with `gain`
    (A) cancels a net charge a cycle `charge` (C, into the filter) at zero skew."""
    for name, value in (("charge", charge), ("gain", gain)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if gain <= 0:
        raise ValueError(f"pump gain {gain!r} is not positive")
    return -charge / gain


def within_lock_band(final, band, explained):
    """True when the final error lies within `band` of zero plus the size of
    the static error that the pump explains."""
    for name, value in (("final", final), ("band", band), ("explained", explained)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if band <= 0:
        raise ValueError(f"band {band!r} is not positive")
    return abs(final) <= band + abs(explained)


# ----------------------------------------------------------------------------
# Leakage and in-loop offset
# ----------------------------------------------------------------------------

def mean_current(time, current, start, stop):
    """Mean of a current over [start, stop], piecewise linear between samples."""
    time, current = _waveform(time, current, "current")
    _window(time, start, stop)
    return _integral(time, current, start, stop) / (stop - start)


def zero_crossing(skews, values):
    """Skew at which a straight line fitted to values against skews crosses
    zero, and the line's slope."""
    skews = _vector(skews, "skews")
    values = _vector(values, "values")
    if skews.size != values.size:
        raise ValueError(f"{skews.size} skews against {values.size} values")
    if skews.size < 3 or np.ptp(skews) == 0:
        raise ValueError("a line needs three or more points at different skews")
    if np.ptp(values) == 0:
        raise ValueError("the values do not change with the skew")
    slope, intercept = np.polyfit(skews, values, 1)
    return float(-intercept / slope), float(slope)


def decision_threshold(skews, decisions):
    """Largest skew decided low, smallest skew decided high and the middle of
    the two, from one decision (true for high) at each skew. The first two
    cross over when the decisions are noisy."""
    skews = _vector(skews, "skews")
    if decisions is None:
        raise ValueError("decisions are missing")
    decisions = np.asarray(decisions)
    if decisions.shape != skews.shape or decisions.dtype != bool:
        raise ValueError(f"decisions must be {skews.size} booleans, got "
                         f"{decisions.dtype} of shape {decisions.shape}")
    if decisions.all() or not decisions.any():
        raise ValueError("the decisions never change, so no threshold lies in the span")
    last_low = float(np.max(skews[~decisions]))
    first_high = float(np.min(skews[decisions]))
    return last_low, first_high, (last_low + first_high) / 2


# ----------------------------------------------------------------------------
# Static phase error and reference spurs
# ----------------------------------------------------------------------------

def static_phase_error(reference_edges, feedback_edges, cycles=4, period=None):
    """Mean FB edge less REF edge over the last `cycles` REF edges (s).

    Positive when FB lags. The edges are paired as in phase_errors."""
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    errors = phase_errors(reference_edges, feedback_edges, period)
    if errors.size < cycles:
        raise ValueError(f"{errors.size} paired edges are fewer than the {cycles} cycles asked for")
    return float(np.mean(errors[-cycles:]))


def fourier_term(time, current, start, period):
    """Complex peak amplitude of the fundamental of `current` over one
    `period` from `start`: (2/T) times the integral of i(t) exp(-j w (t - start))."""
    time, current = _waveform(time, current, "pump current")
    if period is None or not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} is not a positive number")
    if start is None or not math.isfinite(start):
        raise ValueError(f"start {start!r} is not a finite time")
    stop = start + period
    _window(time, start, stop)
    first = np.searchsorted(time, start, side="right")
    last = np.searchsorted(time, stop, side="left")
    points = np.concatenate(([start], time[first:last], [stop]))
    samples = np.interp(points, time, current)

    # exact for a current that is linear between time points
    omega = 2 * math.pi / period
    phase = omega * (points - start)
    slopes = np.diff(samples) / np.diff(points)
    rotor = np.exp(-1j * phase)
    terms = (samples[:-1] * rotor[:-1] - samples[1:] * rotor[1:]) / (1j * omega) \
        + slopes * (rotor[1:] - rotor[:-1]) / omega ** 2
    return complex(2 / period * np.sum(terms))


def spur_dbc(time, current, start, period, impedance, kvco, cycles=1):
    """Sideband at 1/period offset, in dBc, from the pump current:
    20 log10(Kvco |I1 Z| / (2 f)), with Z the filter's transimpedance to
    VCTRL at f and Kvco in Hz/V. I1 is the fundamental averaged over `cycles`
    periods from `start`, which is the line at f of a current that repeats
    every `cycles` periods."""
    if impedance is None:
        raise ValueError("impedance is missing")
    impedance = complex(impedance)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance == 0:
        raise ValueError(f"impedance {impedance!r} is zero or not finite")
    if kvco is None or not (math.isfinite(kvco) and kvco > 0):
        raise ValueError(f"Kvco {kvco!r} is not a positive number")
    if not isinstance(cycles, int) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    if period is None or not (math.isfinite(period) and period > 0):
        raise ValueError(f"period {period!r} is not a positive number")
    terms = [fourier_term(time, current, start + k * period, period) for k in range(cycles)]
    amplitude = abs(sum(terms) / cycles * impedance)
    if amplitude == 0:
        raise ValueError("the pump current has no component at the spur frequency")
    return 20 * math.log10(kvco * amplitude * period / 2)


def sampled_levels(time, values, at, vdd):
    """Logic level (0 or 1) of a waveform at each of the times `at`.

    A sample between 30 % and 70 % of vdd is undecided and raises."""
    time, values = _waveform(time, values, "logic waveform")
    at = _increasing(at, "sample times")
    if vdd is None or not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"vdd {vdd!r} is not a positive number")
    if at[0] < time[0] or at[-1] > time[-1]:
        raise ValueError("a sample time lies outside the record")
    levels = np.interp(at, time, values) / vdd
    undecided = np.flatnonzero((levels > 0.3) & (levels < 0.7))
    if undecided.size:
        index = undecided[0]
        raise ValueError(f"level {levels[index] * vdd:.3f} V at {at[index]:.6g} s is undecided")
    return (levels >= 0.5).astype(int)


def pulse_width(time, values, threshold, start, stop):
    """Mean width (s) of the high pulses that rise between `start` and `stop`.

    A pulse counts from its rising crossing of `threshold` to the next falling
    one. ValueError is raised when no pulse rises in the window or the last
    one has not fallen by the end of the record."""
    time, values = _waveform(time, values, "pulse waveform")
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise ValueError(f"window {start!r} to {stop!r} is empty or not finite")
    rises = edges(time, values, threshold, "rise")
    try:
        falls = edges(time, values, threshold, "fall")
    except ValueError:
        falls = np.array([])
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        raise ValueError(f"no pulse rises between {start:.6g} and {stop:.6g} s")
    after = np.searchsorted(falls, rises, side="right")
    if after[-1] >= falls.size:
        raise ValueError(f"the pulse rising at {rises[-1]:.6g} s does not fall in the record")
    return float(np.mean(falls[after] - rises))
