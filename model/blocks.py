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
