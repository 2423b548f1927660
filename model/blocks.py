# ----------------------------------------------------------------------------
# blocks.py  Block measurements of the model bench
# ----------------------------------------------------------------------------

import math

import numpy as np


def settle_time(time, current, start, final_window, tolerance=0.05):
    """Time after `start` from which `current` stays within `tolerance` of
    its mean over `final_window`, and that mean. An output whose final
    value is not positive never settles (inf)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.size < 2 or current.shape != time.shape:
        raise ValueError("need one current sample for each of at least two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("time or current holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    low, high = final_window
    if not (time[0] <= start < low < high <= time[-1]):
        raise ValueError(f"start {start!r} and window {final_window!r} do not lie in order "
                         f"inside the record")
    inside = (time >= low) & (time <= high)
    if not np.any(inside):
        raise ValueError("no sample inside the final window")
    final = float(np.mean(current[inside]))
    if not final > 0:
        return math.inf, final
    after = (time >= start) & (time <= high)
    outside = np.flatnonzero(np.abs(current[after] - final) > tolerance * final)
    if outside.size == 0:
        return 0.0, final
    return float(time[after][outside[-1]] - start), final


def worst_settle(time, currents, start, final_window, tolerance=0.05):
    """Longest settling time over several outputs, with every final value."""
    results = [settle_time(time, current, start, final_window, tolerance) for current in currents]
    if not results:
        raise ValueError("no output given")
    return max(result[0] for result in results), [result[1] for result in results]


def reset_pulse(up_rise, up_fall, down_rise, down_fall):
    """Time both UP and DN are high in one cycle."""
    values = (up_rise, up_fall, down_rise, down_fall)
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ValueError(f"edges {values!r} must be finite numbers")
    if up_fall <= up_rise or down_fall <= down_rise:
        raise ValueError("a pulse falls before it rises")
    overlap = min(up_fall, down_fall) - max(up_rise, down_rise)
    if overlap <= 0:
        raise ValueError("UP and DN are never high together")
    return overlap


def grid_edge(holds, low, high, steps, start=None):
    """Middle of the interval where `holds` changes from true to false, on
    the grid that splits (low, high) into 2**steps intervals.

    The caller has checked that it holds at `low` and not at `high`, and
    `holds` is asked only at inner grid points. Without `start` the grid is
    bisected. With `start`, an inner grid index, the search walks from that
    point towards the change, which costs two decisions when the change lies
    in an interval beside it. Both give the same interval for a decision
    that changes once."""
    count = 2 ** steps
    if not (steps >= 1 and math.isfinite(low) and math.isfinite(high) and low != high):
        raise ValueError(f"span {low!r} to {high!r} in {steps!r} steps cannot be searched")

    def point(index):
        return low + (high - low) * index / count

    found = {0: True, count: False}

    def decided(index):
        if index not in found:
            found[index] = bool(holds(point(index)))
        return found[index]

    if start is None:
        inner, outer = 0, count
        while outer - inner > 1:
            middle = (inner + outer) // 2
            if decided(middle):
                inner = middle
            else:
                outer = middle
    else:
        if not 0 < start < count:
            raise ValueError(f"start {start!r} is not an inner point of {count} intervals")
        index = start
        if decided(index):
            while decided(index + 1):
                index += 1
            inner, outer = index, index + 1
        else:
            while not decided(index - 1):
                index -= 1
            inner, outer = index - 1, index
    return 0.5 * (point(inner) + point(outer)), inner


# ----------------------------------------------------------------------------
# Oscillator with a stepped control voltage
# ----------------------------------------------------------------------------

def _series(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise ValueError(f"need one {name} sample for each of at least two time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError(f"time or {name} holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, values


def _windows(time, ends, window):
    ends = np.asarray(ends, dtype=float)
    if ends.ndim != 1 or ends.size == 0 or np.any(np.diff(ends) <= 0):
        raise ValueError("the ends of the points must be a non-empty increasing list")
    if not (math.isfinite(window) and window > 0):
        raise ValueError(f"window {window!r} is not a positive time")
    if ends[0] - window < time[0] or ends[-1] > time[-1] * (1 + 1e-12):
        raise ValueError("a point's window lies outside the record")
    if ends.size > 1 and np.min(np.diff(ends)) < window * (1 - 1e-9):
        raise ValueError("windows of two points overlap")
    return ends


def rising_crossings(time, values, level=0.0):
    """Times at which `values` rises through `level`, linearly interpolated."""
    time, values = _series(time, values, "signal")
    below = values[:-1] < level
    above = values[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def point_cycles(time, differential, ends, window, least=4):
    """Frequency at the end of every point of a stepped run, and the whole
    cycles that it was read from.

    The rising zero crossings of the differential tank voltage inside
    (end - window, end) are fitted with a line, whose slope is the period.
    Returns the frequencies and the first and last crossing of each point."""
    time, differential = _series(time, differential, "tank voltage")
    ends = _windows(time, ends, window)
    crossings = rising_crossings(time, differential)
    freqs, firsts, lasts = [], [], []
    for end in ends:
        inside = crossings[(crossings > end - window) & (crossings <= end)]
        if inside.size < least:
            raise ValueError(f"{inside.size} tank crossings before {end:.4g} s, at least "
                             f"{least} needed: the oscillator is not running")
        period = np.polyfit(np.arange(inside.size), inside, 1)[0]
        freqs.append(1 / period)
        firsts.append(inside[0])
        lasts.append(inside[-1])
    return np.array(freqs), np.array(firsts), np.array(lasts)


def point_charges(time, current, firsts, lasts):
    """Charge drawn into the control pin up to the last whole cycle of each
    point, and the mean current over that point's whole cycles."""
    time, current = _series(time, current, "current")
    firsts = np.asarray(firsts, dtype=float)
    lasts = np.asarray(lasts, dtype=float)
    if firsts.ndim != 1 or firsts.size == 0 or lasts.shape != firsts.shape \
            or np.any(lasts <= firsts) or firsts[0] < time[0] or lasts[-1] > time[-1]:
        raise ValueError("each point needs a window of whole cycles inside the record")
    steps = 0.5 * (current[1:] + current[:-1]) * np.diff(time)
    running = np.concatenate(([0.0], np.cumsum(steps)))
    charges = np.interp(lasts, time, running)
    means = (charges - np.interp(firsts, time, running)) / (lasts - firsts)
    return charges, means


def step_loads(voltages, charges, means, ends):
    """Capacitance between neighbouring points: the charge that each step of
    the control voltage drew, less the steady current, over the step."""
    voltages = np.asarray(voltages, dtype=float)
    charges = np.asarray(charges, dtype=float)
    means = np.asarray(means, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if not (voltages.ndim == 1 and voltages.size >= 2
            and charges.shape == means.shape == ends.shape == voltages.shape):
        raise ValueError("need one charge, mean current and end for each of at least two voltages")
    steps = np.diff(voltages)
    if not np.all(np.isfinite(steps)) or np.any(steps == 0):
        raise ValueError("two neighbouring points share a control voltage")
    steady = 0.5 * (means[1:] + means[:-1]) * np.diff(ends)
    loads = (np.diff(charges) - steady) / steps
    if not np.all(np.isfinite(loads)) or np.any(loads <= 0):
        raise ValueError(f"step loads {loads} are not all positive")
    return loads


def tuning_gain(voltages, frequencies):
    """Slope (Hz/V) of a straight line through the points of one band.

    A curve that does not rise, or points that cannot give a slope, raise
    ValueError."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.size < 2 or frequencies.shape != voltages.shape:
        raise ValueError("need at least two control voltages with one frequency each")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("tuning points hold a non-finite value")
    if np.ptp(voltages) == 0:
        raise ValueError("every tuning point has the same control voltage, so no slope")
    order = np.argsort(voltages)
    if np.any(np.diff(voltages[order]) == 0) or np.any(np.diff(frequencies[order]) <= 0):
        raise ValueError("the tuning curve does not rise with VCTRL")
    return float(np.polyfit(voltages, frequencies, 1)[0])
