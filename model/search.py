# ----------------------------------------------------------------------------
# search.py  Closed-loop band search on tuning curves
# ----------------------------------------------------------------------------

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BANDS           = 8
START_BAND      = 4
MAX_STEPS       = 8
TARGET_HZ       = 4.8e9
WLO_TRIP_V      = 0.25
WHI_TRIP_V      = 0.85
CSV_HEADER      = ("band", "vctrl", "freq_hz")
VOLTAGE_MATCH_V = 1e-9


@dataclass(frozen=True)
class SearchResult:
    band: int
    lock_voltage: float | None
    kvco: float | None
    visited: tuple
    search_failed: bool


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def check_curves(voltages, frequencies):
    """Return the curves as arrays, or raise ValueError unless every band
    rises with VCTRL and lies above the band below it at every voltage."""
    if voltages is None or frequencies is None:
        raise ValueError("tuning curves are missing")
    try:
        voltages = np.asarray(voltages, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"tuning curves are not numeric ({error})") from None

    # shape and values
    if voltages.ndim != 1 or voltages.size < 2:
        raise ValueError(f"need at least two control voltages, got shape {voltages.shape}")
    if frequencies.shape != (BANDS, voltages.size):
        raise ValueError(f"frequencies have shape {frequencies.shape}, "
                         f"expected ({BANDS}, {voltages.size})")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies))):
        raise ValueError("tuning curves hold a non-finite value")
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("control voltages are not strictly increasing")

    # monotonic curves
    for band in range(BANDS):
        if np.any(np.diff(frequencies[band]) <= 0):
            raise ValueError(f"band {band} does not rise with VCTRL")
    for band in range(1, BANDS):
        if np.any(frequencies[band] <= frequencies[band - 1]):
            raise ValueError(f"band {band} is not above band {band - 1} at every voltage")
    return voltages, frequencies


def read_tuning_csv(path):
    """Read rows of band, vctrl and freq_hz (an optional header line first,
    comment lines starting with # anywhere).

    Returns the voltages and an 8-by-points frequency array. Every band 0 to 7
    must hold the same voltages, and a missing point or band, a duplicate or
    a garbled row raises ValueError.
    """
    if path is None:
        raise ValueError("tuning curve path is missing")
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    # rows
    points = {}
    first = True
    for number, row in enumerate(csv.reader(text.splitlines()), start=1):
        fields = [field.strip() for field in row]
        if not any(fields) or fields[0].startswith("#"):
            continue
        if first and tuple(field.lower() for field in fields) == CSV_HEADER:
            first = False
            continue
        first = False
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected band, vctrl, freq_hz")
        try:
            band, voltage, frequency = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled row {','.join(fields)!r}") from None
        if not (0 <= band < BANDS and math.isfinite(voltage) and math.isfinite(frequency)):
            raise ValueError(f"{path}:{number}: band or value out of range in {','.join(fields)!r}")
        curve = points.setdefault(band, {})
        if voltage in curve:
            raise ValueError(f"{path}:{number}: band {band} at {voltage} V appears twice")
        curve[voltage] = frequency
    if not points:
        raise ValueError(f"{path}: no tuning points")

    # gaps
    missing = [band for band in range(BANDS) if band not in points]
    if missing:
        raise ValueError(f"{path}: bands {missing} have no points")
    voltages = np.array(sorted(points[0]))
    frequencies = np.empty((BANDS, voltages.size))
    for band in range(BANDS):
        band_voltages = np.array(sorted(points[band]))
        if (band_voltages.size != voltages.size
                or np.any(np.abs(band_voltages - voltages) > VOLTAGE_MATCH_V)):
            raise ValueError(f"{path}: band {band} has points at {band_voltages.tolist()} V "
                             f"where band 0 has {voltages.tolist()} V")
        frequencies[band] = [points[band][voltage] for voltage in sorted(points[band])]
    return voltages, frequencies


# ----------------------------------------------------------------------------
# Band search
# ----------------------------------------------------------------------------

def settle(voltages, curve, target):
    """Where the loop settles on one band: (lock voltage, rail).

    The rail is 'high' or 'low' when the target lies beyond the band's range,
    and the lock voltage is then None.
    """
    if target > curve[-1]:
        return None, "high"
    if target < curve[0]:
        return None, "low"
    return float(np.interp(target, curve, voltages)), None


def local_kvco(voltages, curve, lock_voltage):
    slope = np.gradient(curve, voltages, edge_order=2)
    return float(np.interp(lock_voltage, voltages, slope))


def next_band(band, high, low, steps, max_steps=MAX_STEPS):
    """One decision of the search after `steps` steps: (band, failed).

    WHI raises the band and WLO lowers it. With neither set the band is
    kept and the search ends. A step past band 0 or 7, or a step after
    `max_steps`, fails and keeps the band."""
    if not (high or low):
        return band, False
    stepped = band + 1 if high else band - 1
    if steps >= max_steps or not 0 <= stepped < BANDS:
        return band, True
    return stepped, False


def band_search(voltages, frequencies, wlo_trip=WLO_TRIP_V, whi_trip=WHI_TRIP_V,
                target=TARGET_HZ, start=START_BAND, max_steps=MAX_STEPS):
    """Apply the closed-loop search to the tuning curves and comparator trips.

    WHI is set when the loop rails high or locks above the WHI trip, and it
    raises the band. WLO is set when the loop rails low or locks below the WLO
    trip, and it lowers the band. The search ends on the first band with
    neither set. It fails after `max_steps` steps or when it would leave the
    bands, and the failed result holds the last band tried with no lock point.
    Kvco is the local slope at the lock voltage in Hz/V.

    `frequencies` is an 8-by-points array, or a function of the band that
    returns that band's curve, so that a bench measures only the bands the
    search visits. Each visited curve must rise and lie above the visited
    band below it.
    """
    if callable(frequencies):
        voltages, curve_of = visited_curves(voltages, frequencies)
    else:
        voltages, frequencies = check_curves(voltages, frequencies)
        curve_of = frequencies.__getitem__
    for name, value in (("WLO trip", wlo_trip), ("WHI trip", whi_trip), ("target", target)):
        if value is None or not math.isfinite(value):
            raise ValueError(f"{name} {value!r} is not a finite number")
    if wlo_trip >= whi_trip:
        raise ValueError(f"WLO trip {wlo_trip} V is not below WHI trip {whi_trip} V")
    if not 0 <= start < BANDS:
        raise ValueError(f"start band {start} is outside 0 to {BANDS - 1}")

    band = start
    visited = [band]
    for step in range(max_steps + 1):
        curve = curve_of(band)
        lock_voltage, rail = settle(voltages, curve, target)

        # comparators
        high = rail == "high" or (rail is None and lock_voltage > whi_trip)
        low = rail == "low" or (rail is None and lock_voltage < wlo_trip)
        if not (high or low):
            kvco = local_kvco(voltages, curve, lock_voltage)
            return SearchResult(band, lock_voltage, kvco, tuple(visited), False)

        band, failed = next_band(band, high, low, step, max_steps)
        if failed:
            break
        visited.append(band)

    return SearchResult(band, None, None, tuple(visited), True)


def point_search(voltages, frequency, target=TARGET_HZ, start=START_BAND, max_steps=MAX_STEPS):
    """band_search with frequency(band, index) asked only for the points that
    decide each step, so that a bench simulates as few tuning points as it can.

    A band that the search passes through is left on its end voltages alone,
    because a rising curve whose lowest point lies above the target (or whose
    highest lies below it) rails the loop whatever its inner points. The band
    on which the search ends is measured at every voltage, so the result is
    that of band_search on the full curves. A measured point that falls with
    VCTRL, or that lies below the band beneath it, raises ValueError."""
    voltages = np.asarray(voltages, dtype=float)
    points = {}

    def point(band, index):
        if (band, index) not in points:
            found = float(frequency(band, index))
            points[band, index] = found
            known = sorted(k for b, k in points if b == band)
            if np.any(np.diff([points[band, k] for k in known]) <= 0):
                raise ValueError(f"band {band} does not rise with VCTRL")
            for other, sign in ((band - 1, 1), (band + 1, -1)):
                if (other, index) in points and sign * (found - points[other, index]) <= 0:
                    raise ValueError(f"bands {min(band, other)} and {max(band, other)} "
                                     f"are not in order at {voltages[index]:.2f} V")
        return points[band, index]

    band, visited, rising = start, [start], False
    last = voltages.size - 1
    for step in range(max_steps + 1):
        # the end that railed the band before, first
        high = low = False
        for index in ((last, 0) if rising else (0, last)):
            if index == last and target > point(band, last):
                high = True
                break
            if index == 0 and target < point(band, 0):
                low = True
                break
        if not (high or low):
            curve = np.array([point(band, k) for k in range(voltages.size)])
            lock_voltage, _ = settle(voltages, curve, target)
            high = lock_voltage > WHI_TRIP_V
            low = lock_voltage < WLO_TRIP_V
            if not (high or low):
                kvco = local_kvco(voltages, curve, lock_voltage)
                return SearchResult(band, lock_voltage, kvco, tuple(visited), False)
        band, failed = next_band(band, high, low, step, max_steps)
        if failed:
            break
        rising = high
        visited.append(band)
    return SearchResult(band, None, None, tuple(visited), True)


def visited_curves(voltages, measure_band):
    """Voltages and a caching curve lookup that checks each curve it measures."""
    if voltages is None:
        raise ValueError("control voltages are missing")
    try:
        voltages = np.asarray(voltages, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"control voltages are not numeric ({error})") from None
    if voltages.ndim != 1 or voltages.size < 2 or not np.all(np.isfinite(voltages)) \
            or np.any(np.diff(voltages) <= 0):
        raise ValueError("need at least two finite, strictly increasing control voltages")
    curves = {}

    def curve_of(band):
        if band not in curves:
            try:
                curve = np.asarray(measure_band(band), dtype=float)
            except (TypeError, ValueError) as error:
                raise ValueError(f"band {band} curve is not numeric ({error})") from None
            if curve.shape != voltages.shape or not np.all(np.isfinite(curve)):
                raise ValueError(f"band {band} curve has shape {curve.shape} or a non-finite value")
            if np.any(np.diff(curve) <= 0):
                raise ValueError(f"band {band} does not rise with VCTRL")
            for other, sign in ((band - 1, 1), (band + 1, -1)):
                if other in curves and np.any(sign * (curve - curves[other]) <= 0):
                    raise ValueError(f"bands {min(band, other)} and {max(band, other)} "
                                     "are not in order at every voltage")
            curves[band] = curve
        return curves[band]

    return voltages, curve_of
