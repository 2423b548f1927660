# ----------------------------------------------------------------------------
# test_measure.py  Waveform measurements on signals with known answers
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from model import measure

CASES           = Path(__file__).parent / "cases"
REF_PERIOD      = 1 / 150e6
PS              = 1e-12
VDD             = 1.2
THRESHOLD       = 0.6
RAMP            = 60 * PS
STEP            = 5 * PS


# ----------------------------------------------------------------------------
# Synthetic signals
# ----------------------------------------------------------------------------

def clock(rising_edges, period=REF_PERIOD, seed=1):
    """Trapezoid clock crossing VDD/2 at the given rising edges, with falling
    edges half a period later, sampled on an irregular time grid."""
    corners_time, corners_value = [0.0], [0.0]
    for edge in rising_edges:
        for centre, low, high in ((edge, 0.0, VDD), (edge + period / 2, VDD, 0.0)):
            corners_time += [centre - RAMP / 2, centre + RAMP / 2]
            corners_value += [low, high]
    stop = rising_edges[-1] + period
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * stop / STEP)) * STEP
    time = np.cumsum(steps)
    time = np.concatenate(([0.0], time[time < stop]))
    return time, np.interp(time, corners_time, corners_value)


def reference_edges(cycles, first=1e-9):
    return first + REF_PERIOD * np.arange(cycles)


def pulse_train(starts, stops, level):
    """Corner points of rectangular current pulses with 5 ps ramps."""
    time, value = [], []
    for start, stop in zip(starts, stops):
        time += [start - STEP / 2, start + STEP / 2, stop - STEP / 2, stop + STEP / 2]
        value += [0.0, level, level, 0.0]
    return np.array(time), np.array(value)


def pump_current(references, errors, current=100e-6, reset=80 * PS):
    """UP starts on REF and DN on FB, both end together after the reset delay."""
    feedbacks = references + errors
    ends = np.maximum(references, feedbacks) + reset
    up_time, up_value = pulse_train(references, ends, current)
    down_time, down_value = pulse_train(feedbacks, ends, -current)
    grid = np.arange(0.0, references[-1] + REF_PERIOD, 20 * PS)
    time = np.unique(np.concatenate((grid, up_time, down_time)))
    up = np.interp(time, up_time, up_value, left=0.0, right=0.0)
    down = np.interp(time, down_time, down_value, left=0.0, right=0.0)
    return time, up + down


# ----------------------------------------------------------------------------
# Edges and phase errors
# ----------------------------------------------------------------------------

def test_edges_rise_and_fall():
    expected = reference_edges(6)
    time, value = clock(expected)

    rises = measure.edges(time, value, THRESHOLD, "rise")
    falls = measure.edges(time, value, THRESHOLD, "fall")

    assert rises == pytest.approx(expected, abs=0.01 * PS)
    assert falls == pytest.approx(expected + REF_PERIOD / 2, abs=0.01 * PS)


@pytest.mark.parametrize("offset", [37 * PS, -23 * PS], ids=["ref_leads", "ref_lags"])
def test_phase_error_sign_and_size(offset):
    references = reference_edges(12)
    ref_time, ref_value = clock(references, seed=2)
    fb_time, fb_value = clock(references + offset, seed=3)

    errors = measure.phase_errors(measure.edges(ref_time, ref_value, THRESHOLD),
                                  measure.edges(fb_time, fb_value, THRESHOLD))

    assert errors.size == 12
    assert np.all(np.abs(errors - offset) < 0.5 * PS)


def test_phase_error_alternating_per_cycle():
    references = reference_edges(10)
    offsets = np.where(np.arange(10) % 2 == 0, 37 * PS, -23 * PS)

    errors = measure.phase_errors(references, references + offsets)

    assert np.all(np.abs(errors - offsets) < 0.5 * PS)


def test_phase_error_needs_a_partner():
    references = reference_edges(8)

    with pytest.raises(ValueError, match="no FB edge"):
        measure.phase_errors(references, np.delete(references + 37 * PS, 4))
    with pytest.raises(ValueError, match="no FB edge"):
        measure.phase_errors(references, references + 0.6 * REF_PERIOD)
    with pytest.raises(ValueError, match="same FB edge"):
        measure.phase_errors([0.0, 1e-9], [0.5e-9], period=4e-9)


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

def cycle_times(cycles):
    return REF_PERIOD * np.arange(cycles)


def test_lock_time_exponential():
    times = cycle_times(1500)
    tau, start, offset, band = 0.4e-6, 300 * PS, 8 * PS, 5 * PS
    errors = offset + start * np.exp(-times / tau)

    settling = tau * math.log(start / band)
    expected = times[np.searchsorted(times, settling)]

    assert measure.lock_time(times, errors, band) == pytest.approx(expected, abs=1e-15)


def test_lock_time_ringing():
    times = cycle_times(1500)
    tau, ring, start, offset, band = 0.5e-6, 1e6, 300 * PS, -6 * PS, 5 * PS
    errors = offset + start * np.exp(-times / tau) * np.cos(2 * math.pi * ring * times)

    envelope = tau * math.log(start / band)
    locked = measure.lock_time(times, errors, band)

    assert envelope - 0.5 / ring - REF_PERIOD <= locked <= envelope + REF_PERIOD


def test_lock_time_with_noise():
    times = cycle_times(1500)
    tau, start, band = 0.4e-6, 300 * PS, 5 * PS
    noise = np.random.default_rng(7).normal(0.0, 1 * PS, times.size)
    errors = start * np.exp(-times / tau) + noise

    settling = tau * math.log(start / band)
    locked = measure.lock_time(times, errors, band)

    assert locked is not None
    assert settling - 0.1e-6 <= locked <= settling + 0.2e-6


def test_short_hold_is_not_locked():
    tau, start, band = 0.4e-6, 300 * PS, 5 * PS
    settling = tau * math.log(start / band)
    times = cycle_times(int(settling / REF_PERIOD) + 40)
    errors = start * np.exp(-times / tau)

    assert measure.lock_time(times, errors, band, final=0.0, hold=64) is None
    assert measure.lock_time(times, errors, band, hold=64) is None


@pytest.mark.parametrize("drift, cycles", [(0.05 * PS, 1500), (-0.02 * PS, 20000)],
                         ids=["away_from_zero", "through_zero"])
def test_drifting_loop_is_not_locked(drift, cycles):
    times = cycle_times(cycles)
    errors = 300 * PS + drift * np.arange(cycles)

    assert measure.lock_time(times, errors, 5 * PS) is None


def test_stalled_loop_is_not_locked():
    times = cycle_times(1500)
    errors = 200 * PS + 100 * PS * np.exp(-times / 0.4e-6)

    assert measure.lock_time(times, errors, 5 * PS) is None


def test_dead_loop_is_not_locked():
    times = cycle_times(1500)
    errors = 300 * PS + np.random.default_rng(8).normal(0.0, 1 * PS, times.size)

    assert measure.lock_time(times, errors, 5 * PS) is None


# ----------------------------------------------------------------------------
# Cycle counts
# ----------------------------------------------------------------------------

def oscillator_edges(ratio, cycles=10):
    period = REF_PERIOD / ratio
    return 0.37e-9 + period * np.arange(int((cycles + 2) * ratio))


@pytest.mark.parametrize("ratio", [31, 32, 33])
def test_cycle_counts(ratio):
    counts = measure.cycle_counts(reference_edges(11), oscillator_edges(ratio))

    assert counts.tolist() == [ratio] * 10
    assert measure.count_errors(counts, 32) == (0 if ratio == 32 else 10)


def test_one_short_and_one_long_cycle():
    references = reference_edges(11)
    oscillator = oscillator_edges(32)
    inside_third = oscillator[np.searchsorted(oscillator, references[3]) + 5]
    oscillator = np.delete(oscillator, np.searchsorted(oscillator, inside_third))
    extra = references[7] + 1 * PS
    oscillator = np.sort(np.append(oscillator, extra))

    counts = measure.cycle_counts(references, oscillator)

    assert counts[3] == 31 and counts[7] == 33
    assert measure.count_errors(counts, 32) == 2


def test_edge_on_reference_edge_opens_the_cycle():
    references = reference_edges(3)
    oscillator = np.array([references[0] - 1 * PS, references[1], references[1] + 1 * PS])

    assert measure.cycle_counts(references, oscillator).tolist() == [0, 2]


def test_cycle_counts_need_edges():
    with pytest.raises(ValueError, match="two REF edges"):
        measure.cycle_counts([1e-9], oscillator_edges(32))
    with pytest.raises(ValueError, match="no oscillator edge"):
        measure.cycle_counts(reference_edges(3), [1.0])


# ----------------------------------------------------------------------------
# Pump charge and correction sign
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [37 * PS, -23 * PS], ids=["ref_leads", "ref_lags"])
def test_cycle_charge_and_sign(offset):
    current = 100e-6
    references = reference_edges(10, first=5e-9)
    time, pump = pump_current(references, np.full(10, offset), current)

    charges = measure.cycle_charges(time, pump, references)
    sign = measure.correction_sign(offset)

    assert charges == pytest.approx(np.full(10, current * offset), abs=current * 0.5 * PS)
    assert sign == (1 if offset > 0 else -1)
    assert measure.wrong_sign_cycles(charges, sign) == 0
    assert measure.wrong_sign_cycles(charges, -sign) == 10


def test_one_wrong_cycle_is_counted():
    references = reference_edges(10, first=5e-9)
    offsets = np.full(10, 37 * PS)
    offsets[6] = -23 * PS
    time, pump = pump_current(references, offsets)

    charges = measure.cycle_charges(time, pump, references)

    assert measure.wrong_sign_cycles(charges, measure.correction_sign(300 * PS)) == 1


def test_charge_window_outside_record():
    references = reference_edges(4, first=1e-9)
    time, pump = pump_current(references, np.full(4, 37 * PS))

    with pytest.raises(ValueError, match="outside the record"):
        measure.cycle_charges(time, pump, references)
    with pytest.raises(ValueError, match="no sign"):
        measure.correction_sign(0.0)


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_average_power_of_sine():
    time = np.arange(0.0, 100e-9, 1 * PS)
    current = 2e-3 + 1e-3 * np.sin(2 * math.pi * 150e6 * time)
    start = 10.0005e-9

    power = measure.average_power(time, current, VDD, start, start + 10 * REF_PERIOD)

    assert power == pytest.approx(VDD * 2e-3, rel=1e-6)


def test_average_power_of_step():
    time = np.array([0.0, 50e-9, 50e-9 + 1 * PS, 100e-9])
    current = np.array([1e-3, 1e-3, 3e-3, 3e-3])
    supply = np.full(4, 1.25)

    power = measure.average_power(time, current, supply, 40e-9, 60e-9)

    assert power == pytest.approx(1.25 * 2e-3, rel=1e-4)


def test_average_power_rejects_reversed_current_and_window():
    time = np.linspace(0.0, 10e-9, 101)
    current = np.full(101, 1e-3)

    with pytest.raises(ValueError, match="negative"):
        measure.average_power(time, -current, VDD, 1e-9, 9e-9)
    with pytest.raises(ValueError, match="outside the record"):
        measure.average_power(time, current, VDD, 1e-9, 11e-9)
    with pytest.raises(ValueError, match="empty"):
        measure.average_power(time, current, VDD, 5e-9, 5e-9)


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["wrdata_paired.txt", "wrdata_single.txt"])
def test_read_wrdata_layouts(name):
    time, (first, second) = measure.read_wrdata(CASES / name, 2)

    first_rise = measure.edges(time, first, THRESHOLD)
    first_fall = measure.edges(time, first, THRESHOLD, "fall")
    errors = measure.phase_errors(first_rise, measure.edges(time, second, THRESHOLD),
                                  period=1e-9)

    assert first_rise == pytest.approx([125 * PS], abs=0.5 * PS)
    assert first_fall == pytest.approx([575 * PS], abs=0.5 * PS)
    assert errors == pytest.approx([100 * PS], abs=0.5 * PS)


def test_wrdata_with_wrong_vector_count():
    with pytest.raises(ValueError, match="hold 2 vectors with their own time columns"):
        measure.read_wrdata(CASES / "wrdata_paired.txt", 3)


def corrupt(tmp_path, edit):
    lines = (CASES / "wrdata_paired.txt").read_text().splitlines()
    path = tmp_path / "corrupt.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def replace_field(line, index, text):
    fields = line.split()
    fields[index] = text
    return " ".join(fields)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [], "no data"),
    (lambda lines: lines[:20] + [replace_field(lines[20], 1, "6.0e-0l")] + lines[21:],
     "not a numeric row"),
    (lambda lines: [replace_field(lines[0], 1, "0.0v")] + lines[1:], "not a numeric row"),
    (lambda lines: lines[:20] + [lines[20] + " 1.0"] + lines[21:], "columns"),
    (lambda lines: lines[:20] + [replace_field(lines[20], 3, "nan")] + lines[21:],
     "non-finite"),
    (lambda lines: lines[:20] + [lines[21], lines[20]] + lines[22:], "not strictly increasing"),
    (lambda lines: lines[:20] + [replace_field(lines[20], 2, "9.9e-9")] + lines[21:],
     "time column 3 differs"),
], ids=["empty", "garbled", "garbled_first", "ragged", "nan", "time_order", "time_columns"])
def test_bad_wrdata_raises(tmp_path, edit, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(corrupt(tmp_path, edit), 2)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


# ----------------------------------------------------------------------------
# Bad arrays
# ----------------------------------------------------------------------------

GOOD_TIME = np.linspace(0.0, 1e-9, 11)
GOOD_WAVE = np.linspace(0.0, 1.2, 11)


@pytest.mark.parametrize("time, value, message", [
    (None, GOOD_WAVE, "missing"),
    (GOOD_TIME, None, "missing"),
    ([], [], "empty"),
    (GOOD_TIME, np.where(np.arange(11) == 4, np.nan, GOOD_WAVE), "non-finite"),
    (GOOD_TIME[::-1], GOOD_WAVE, "not strictly increasing"),
    (GOOD_TIME, ["0.0"] * 10 + ["high"], "not numeric"),
    (GOOD_TIME, GOOD_WAVE[:-1], "samples against"),
    (GOOD_TIME, np.zeros(11), "no rise crossing"),
], ids=["no_time", "no_values", "empty", "nan", "reversed", "garbled", "length", "flat"])
def test_edges_bad_input(time, value, message):
    with pytest.raises(ValueError, match=message):
        measure.edges(time, value, THRESHOLD)


@pytest.mark.parametrize("call", [
    lambda: measure.phase_errors(None, [1e-9]),
    lambda: measure.phase_errors([], [1e-9]),
    lambda: measure.phase_errors([1e-9, np.nan], [1e-9]),
    lambda: measure.phase_errors([2e-9, 1e-9], [1e-9]),
    lambda: measure.lock_time(cycle_times(100), np.full(100, np.nan), 5 * PS),
    lambda: measure.lock_time(cycle_times(100), np.zeros(100), 0.0),
    lambda: measure.lock_time(cycle_times(10), np.zeros(10), 5 * PS),
    lambda: measure.cycle_counts(reference_edges(4), None),
    lambda: measure.cycle_charges(GOOD_TIME, GOOD_WAVE, []),
    lambda: measure.wrong_sign_cycles([1.0, np.nan], 1),
    lambda: measure.wrong_sign_cycles([1.0], 0),
    lambda: measure.average_power(GOOD_TIME, GOOD_WAVE, None, 0.0, 1e-9),
    lambda: measure.average_power(GOOD_TIME, GOOD_WAVE, math.nan, 0.0, 1e-9),
], ids=["phase_none", "phase_empty", "phase_nan", "phase_order", "lock_nan", "lock_band",
        "lock_short", "counts_none", "charges_empty", "sign_nan", "sign_zero",
        "power_no_vdd", "power_nan_vdd"])
def test_other_bad_inputs(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Zero-skew code
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("zero, code", [(8.3, 8), (8.7, 9), (2.49, 2)])
def test_zero_skew_code(zero, code):
    charges = 0.44e-15 * (np.arange(16) - zero)
    assert measure.zero_skew_code(charges) == code


@pytest.mark.parametrize("charges", [
    0.44e-15 * (np.arange(15) - 8.3),
    0.44e-15 * (np.arange(16) + 1.0),
    0.44e-15 * (np.arange(16) - 20.0),
    np.r_[0.44e-15 * (np.arange(15) - 8.3), -1e-15],
    np.r_[np.nan, 0.44e-15 * (np.arange(15) - 8.3)],
], ids=["short", "all_positive", "all_negative", "not_rising", "nan"])
def test_zero_skew_code_bad_inputs(charges):
    with pytest.raises(ValueError):
        measure.zero_skew_code(charges)


# ----------------------------------------------------------------------------
# Wrong sign
# ----------------------------------------------------------------------------

def test_zero_charge_counts_as_wrong_sign():
    assert measure.wrong_sign_cycles([1e-15, 0.0, 2e-15], 1) == 1
    assert measure.wrong_sign_cycles([-1e-15, 0.0, -2e-15], -1) == 1


# ----------------------------------------------------------------------------
# Pump charge by the current law at VCP
# ----------------------------------------------------------------------------

def filter_response(charges, r1=11e3, c1=40e-12, c2=0.6e-12, r2=5e3, c3=1.8e-12,
                    width=200 * PS, step=2 * PS):
    """Filter nodes driven by one current pulse a REF cycle, each carrying the
    given charge, integrated by the trapezoidal rule on a fine grid."""
    count = len(charges)
    time = np.arange(0.0, (count + 1) * REF_PERIOD, step)
    current = np.zeros_like(time)
    for k, charge in enumerate(charges):
        start = (k + 0.5) * REF_PERIOD
        current[(time >= start) & (time < start + width)] = charge / width
    matrix = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                       [1 / (r1 * c2), -(1 / r1 + 1 / r2) / c2, 1 / (r2 * c2)],
                       [0.0, 1 / (r2 * c3), -1 / (r2 * c3)]])
    ahead = np.linalg.inv(np.eye(3) - step / 2 * matrix)
    behind = np.eye(3) + step / 2 * matrix
    state = np.full(3, 0.5)
    nodes = [state]
    for k in range(1, time.size):
        drive = np.array([0.0, (current[k] + current[k - 1]) / 2 / c2, 0.0]) * step
        state = ahead @ (behind @ state + drive)
        nodes.append(state)
    zero, vcp, vctrl = np.array(nodes).T
    bounds = np.arange(count + 1) * REF_PERIOD + 0.25 * REF_PERIOD
    return time, vcp, zero, vctrl, bounds


@pytest.mark.parametrize("charges", [
    [4.5e-15, 3.0e-15, -2.0e-15, -5.5e-15],
    [-5.5e-15, -2.0e-15, 3.0e-15, 4.5e-15],
], ids=["up_then_down", "down_then_up"])
def test_pump_charges_recover_pulses(charges):
    time, vcp, zero, vctrl, bounds = filter_response(charges)
    found = measure.pump_charges(time, vcp, zero, vctrl, 11e3, 0.6e-12, 5e3, bounds)
    assert found == pytest.approx(charges, abs=0.02e-15)


def test_pump_charges_ignore_vctrl_load():
    # a larger capacitor beyond R2 changes the waveforms but not the pump's charge
    charges = [4.5e-15, -2.0e-15, 3.0e-15]
    time, vcp, zero, vctrl, bounds = filter_response(charges, c3=3.0e-12)
    found = measure.pump_charges(time, vcp, zero, vctrl, 11e3, 0.6e-12, 5e3, bounds)
    assert found == pytest.approx(charges, abs=0.02e-15)


@pytest.mark.parametrize("call", [
    lambda: measure.pump_charges(GOOD_TIME, GOOD_WAVE, GOOD_WAVE, GOOD_WAVE, 0.0, 1e-12, 5e3,
                                 [0.0, 1e-9]),
    lambda: measure.pump_charges(GOOD_TIME, GOOD_WAVE, GOOD_WAVE[:5], GOOD_WAVE, 1e4, 1e-12, 5e3,
                                 [0.0, 1e-9]),
    lambda: measure.pump_charges(GOOD_TIME, GOOD_WAVE, GOOD_WAVE, GOOD_WAVE, 1e4, 1e-12, 5e3,
                                 [0.0, 2e-9]),
    lambda: measure.pump_charges(GOOD_TIME, GOOD_WAVE, GOOD_WAVE, None, 1e4, 1e-12, 5e3,
                                 [0.0, 1e-9]),
    lambda: measure.pump_charges(GOOD_TIME, GOOD_WAVE, GOOD_WAVE, GOOD_WAVE, 1e4, 1e-12, 5e3,
                                 [1e-9]),
], ids=["zero_r1", "short_node", "outside", "missing", "one_bound"])
def test_pump_charges_bad_inputs(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Static phase error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [13 * PS, -7 * PS], ids=["ref_leads", "fb_leads"])
def test_static_phase_error_sign_and_size(offset):
    references = reference_edges(10)
    settling = np.where(np.arange(10) < 6, 40 * PS, offset)
    ref_time, ref_value = clock(references, seed=4)
    fb_time, fb_value = clock(references + settling, seed=5)

    error = measure.static_phase_error(measure.edges(ref_time, ref_value, THRESHOLD),
                                       measure.edges(fb_time, fb_value, THRESHOLD), cycles=4)

    assert error == pytest.approx(offset, abs=0.2 * PS)


@pytest.mark.parametrize("call", [
    lambda: measure.static_phase_error(reference_edges(3), reference_edges(3), cycles=4),
    lambda: measure.static_phase_error(reference_edges(6), reference_edges(6), cycles=0),
    lambda: measure.static_phase_error(reference_edges(6), None),
    lambda: measure.static_phase_error(reference_edges(6), reference_edges(6) + 0.6 * REF_PERIOD),
], ids=["few_edges", "no_cycles", "missing", "unpaired"])
def test_static_phase_error_bad_inputs(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Reference spurs
# ----------------------------------------------------------------------------

KVCO = 250e6


def mismatched_current(references, offsets, up=110e-6, down=100e-6, reset=150 * PS):
    """UP from each REF edge and DN from each FB edge, both ending together
    after the reset delay, with unequal currents."""
    feedbacks = references + offsets
    ends = np.maximum(references, feedbacks) + reset
    up_time, up_value = pulse_train(references, ends, up)
    down_time, down_value = pulse_train(feedbacks, ends, -down)
    grid = np.arange(0.0, references[-1] + REF_PERIOD, 20 * PS)
    time = np.unique(np.concatenate((grid, up_time, down_time)))
    return time, (np.interp(time, up_time, up_value, left=0.0, right=0.0)
                  + np.interp(time, down_time, down_value, left=0.0, right=0.0))


def pulse_term(start, stop, level, window, period):
    """Fundamental of a rectangular pulse over a window of one period."""
    omega = 2 * math.pi / period
    return 2 * level / period * (np.exp(-1j * omega * (start - window))
                                 - np.exp(-1j * omega * (stop - window))) / (1j * omega)


def doublet_term(references, offsets, window, period, up=110e-6, down=100e-6, reset=150 * PS):
    total = 0j
    for reference, offset in zip(references, offsets):
        feedback = reference + offset
        end = max(reference, feedback) + reset
        total += pulse_term(reference, end, up, window, period)
        total += pulse_term(feedback, end, -down, window, period)
    return total


def test_spur_of_a_sine_current():
    time = np.linspace(0.0, 3 * REF_PERIOD, 3001)
    current = 1e-6 * np.sin(2 * math.pi * 150e6 * time + 0.3)

    spur = measure.spur_dbc(time, current, REF_PERIOD, REF_PERIOD, 1e3 + 0j, KVCO)

    assert spur == pytest.approx(20 * math.log10(KVCO * 1e-3 / (2 * 150e6)), abs=0.01)
    assert spur == pytest.approx(-61.58, abs=0.01)


@pytest.mark.parametrize("offset", [20 * PS, -12 * PS], ids=["ref_leads", "fb_leads"])
def test_reference_spur_of_a_mismatched_pump(offset):
    references = reference_edges(3, first=5e-9)
    time, current = mismatched_current(references, np.full(3, offset))
    window = references[1] - REF_PERIOD / 2
    impedance = 2e3 * np.exp(-0.7j)

    spur = measure.spur_dbc(time, current, window, REF_PERIOD, impedance, KVCO)
    term = doublet_term(references[1:2], [offset], window, REF_PERIOD)
    expected = 20 * math.log10(KVCO * abs(term * impedance) / (2 * 150e6))

    assert spur == pytest.approx(expected, abs=0.05)
    doubled = measure.spur_dbc(time, 2 * current, window, REF_PERIOD, impedance, KVCO)
    assert doubled - spur == pytest.approx(20 * math.log10(2), abs=0.01)


def test_leads_and_lags_give_different_spurs():
    references = reference_edges(3, first=5e-9)
    window = references[1] - REF_PERIOD / 2
    spurs = []
    for offset in (20 * PS, -20 * PS):
        time, current = mismatched_current(references, np.full(3, offset))
        spurs.append(measure.spur_dbc(time, current, window, REF_PERIOD, 2e3, KVCO))
    expected = [20 * math.log10(KVCO * 2e3 * abs(doublet_term(references[1:2], [offset],
                                                               window, REF_PERIOD)) / 3e8)
                for offset in (20 * PS, -20 * PS)]

    assert spurs == pytest.approx(expected, abs=0.05)
    assert abs(spurs[0] - spurs[1]) > 1.0


@pytest.mark.parametrize("offsets", [(15 * PS, -5 * PS), (-5 * PS, 15 * PS)],
                         ids=["even_later", "odd_later"])
def test_half_rate_spur(offsets):
    references = reference_edges(5, first=5e-9)
    pattern = np.array([offsets[k % 2] for k in range(5)])
    time, current = mismatched_current(references, pattern)
    window = references[1] - REF_PERIOD / 2
    period = 2 * REF_PERIOD

    spur = measure.spur_dbc(time, current, window, period, 3e3, KVCO)
    term = doublet_term(references[1:3], pattern[1:3], window, period)
    expected = 20 * math.log10(KVCO * 3e3 * abs(term) / (2 * 75e6))

    assert spur == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("offsets", [(18 * PS, -6 * PS), (-6 * PS, 18 * PS)],
                         ids=["first_later", "second_later"])
def test_reference_spur_over_a_pair(offsets):
    references = reference_edges(5, first=5e-9)
    pattern = np.array([offsets[k % 2] for k in range(5)])
    time, current = mismatched_current(references, pattern)
    window = references[1] - REF_PERIOD / 2
    impedance = 2e3 * np.exp(0.4j)

    spur = measure.spur_dbc(time, current, window, REF_PERIOD, impedance, KVCO, cycles=2)
    terms = [doublet_term(references[k:k + 1], pattern[k:k + 1], window + (k - 1) * REF_PERIOD,
                          REF_PERIOD) for k in (1, 2)]
    expected = 20 * math.log10(KVCO * abs(0.5 * sum(terms) * impedance) / (2 * 150e6))
    single = measure.spur_dbc(time, current, window, REF_PERIOD, impedance, KVCO)

    assert spur == pytest.approx(expected, abs=0.05)
    assert abs(spur - single) > 1.0


def test_equal_cycles_give_no_half_rate_term():
    references = reference_edges(5, first=5e-9)
    time, current = mismatched_current(references, np.full(5, 15 * PS))
    window = references[1] - REF_PERIOD / 2

    half = abs(measure.fourier_term(time, current, window, 2 * REF_PERIOD))
    full = abs(measure.fourier_term(time, current, window, REF_PERIOD))

    assert half < 1e-3 * full


@pytest.mark.parametrize("call", [
    lambda: measure.spur_dbc(GOOD_TIME, GOOD_WAVE, 0.0, 1e-9, 1e3, 0.0),
    lambda: measure.spur_dbc(GOOD_TIME, GOOD_WAVE, 0.0, 1e-9, complex(math.nan, 0), KVCO),
    lambda: measure.spur_dbc(GOOD_TIME, GOOD_WAVE, 0.0, 1e-9, None, KVCO),
    lambda: measure.spur_dbc(GOOD_TIME, GOOD_WAVE, 0.0, 2e-9, 1e3, KVCO),
    lambda: measure.spur_dbc(GOOD_TIME, np.zeros_like(GOOD_WAVE), 0.0, 1e-9, 1e3, KVCO),
    lambda: measure.fourier_term(GOOD_TIME, np.r_[GOOD_WAVE[:-1], np.nan], 0.0, 1e-9),
    lambda: measure.fourier_term(GOOD_TIME, GOOD_WAVE, 0.0, 0.0),
    lambda: measure.spur_dbc(GOOD_TIME, GOOD_WAVE, 0.0, 0.5e-9, 1e3, KVCO, cycles=3),
    lambda: measure.spur_dbc(GOOD_TIME, GOOD_WAVE, 0.0, 0.5e-9, 1e3, KVCO, cycles=0),
    lambda: measure.fourier_term(GOOD_TIME, GOOD_WAVE[:5], 0.0, 1e-9),
], ids=["no_kvco", "nan_impedance", "no_impedance", "outside", "silent", "nan_current",
        "no_period", "beyond_record", "no_cycles", "short_current"])
def test_spur_bad_inputs(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Sampled logic levels
# ----------------------------------------------------------------------------

def test_sampled_levels():
    time = np.array([0.0, 1e-9, 1.05e-9, 2e-9, 2.05e-9, 3e-9])
    values = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0])

    assert list(measure.sampled_levels(time, values, [0.5e-9, 1.5e-9, 2.5e-9], 1.2)) == [0, 1, 0]
    with pytest.raises(ValueError, match="undecided"):
        measure.sampled_levels(time, values, [1.025e-9], 1.2)
    with pytest.raises(ValueError, match="outside"):
        measure.sampled_levels(time, values, [4e-9], 1.2)


# ----------------------------------------------------------------------------
# Pulse width
# ----------------------------------------------------------------------------

def pulses(widths, period=1e-9, step=1e-12):
    time = np.arange(0, period * (len(widths) + 1), step)
    level = np.zeros_like(time)
    for k, width in enumerate(widths):
        start = period * (k + 0.5)
        level[(time >= start) & (time < start + width)] = 1.2
    return time, level


@pytest.mark.parametrize("widths", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_pulse_width_mean_in_window(widths):
    time, level = pulses([400e-12, *widths])
    assert measure.pulse_width(time, level, 0.6, 1.2e-9, 3.2e-9) == pytest.approx(200e-12, abs=2e-12)
    assert measure.pulse_width(time, level, 0.6, 1.2e-9, 2.2e-9) == pytest.approx(widths[0], abs=2e-12)


def test_pulse_width_needs_a_pulse_and_its_fall():
    time, level = pulses([200e-12])
    with pytest.raises(ValueError, match="no pulse rises"):
        measure.pulse_width(time, level, 0.6, 0.6e-9, 1.5e-9)
    keep = time < 0.6e-9
    with pytest.raises(ValueError, match="does not fall"):
        measure.pulse_width(time[keep], level[keep], 0.6, 0.0, 0.6e-9)
    garbled = level.copy()
    garbled[10] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.pulse_width(time, garbled, 0.6, 0.0, 1.5e-9)
