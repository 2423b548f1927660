# ----------------------------------------------------------------------------
# test_measure_step.py  Step, settle and static error measurements
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import measure

REF_PERIOD      = 1 / 150e6
PS              = 1e-12
SINCE           = np.arange(120) * REF_PERIOD
UNIT            = np.exp(-SINCE / 150e-9) * np.cos(SINCE * 2 * math.pi * 1.5e6)
FORCED          = 8 * PS * np.sin(SINCE * 2 * math.pi * 1.5e6) * np.exp(-SINCE / 300e-9)


def test_final_error_is_tail_mean():
    errors = np.concatenate((np.full(20, 50 * PS), np.full(8, -12 * PS)))
    assert measure.final_error(errors) == pytest.approx(-12 * PS)
    assert measure.final_error(errors, tail=16) == pytest.approx(19 * PS)


@pytest.mark.parametrize("lock_point", [-31 * PS, 12 * PS])
def test_fitted_lock_point(lock_point):
    start = 100 * PS + lock_point
    errors = lock_point + (start - lock_point) * UNIT + FORCED
    found = measure.fitted_lock_point(errors, UNIT, FORCED)
    assert found == pytest.approx(lock_point, abs=0.01 * PS)


def test_fitted_lock_point_sees_forced_sign():
    # the forced part taken with the wrong sign moves the fit
    errors = -20 * PS + 120 * PS * UNIT + FORCED
    found = measure.fitted_lock_point(errors, UNIT, -FORCED)
    assert abs(found + 20 * PS) > 0.2 * PS


@pytest.mark.parametrize("measured, predicted, step, share, index", [
    ([100, 40, -20, -5], [100, 50, -15, -5], 100, 10.0, 1),
    ([100, 50, -15, -5], [100, 40, -20, -5], 100, 10.0, 1),
    ([100, 40, -20, -5], [100, 40, -40, -5], -50, 40.0, 2),
    ([100, 40, -20, -5], [100, 40, -20, 15], 200, 10.0, 3),
], ids=["below", "above", "negative_step", "last"])
def test_largest_difference(measured, predicted, step, share, index):
    found, at = measure.largest_difference(np.array(measured) * PS, np.array(predicted) * PS,
                                           step * PS)
    assert found == pytest.approx(share)
    assert at == index


def test_largest_difference_sees_a_factor_of_two():
    found, _ = measure.largest_difference(100 * PS * UNIT, 50 * PS * UNIT, 100 * PS)
    assert found == pytest.approx(50.0)


@pytest.mark.parametrize("charge, gain, error", [
    (1.5e-15, 150e-6, -10 * PS),
    (-3.0e-15, 200e-6, 15 * PS),
], ids=["up_charge", "down_charge"])
def test_explained_error(charge, gain, error):
    assert measure.explained_error(charge, gain) == pytest.approx(error)


@pytest.mark.parametrize("final, explained, inside", [
    (25 * PS, 10 * PS, True),
    (-29 * PS, 10 * PS, True),
    (31 * PS, -10 * PS, False),
    (-25 * PS, 0.0, False),
    (400 * PS, 27 * PS, False),
])
def test_within_lock_band(final, explained, inside):
    assert measure.within_lock_band(final, 20 * PS, explained) is inside


@pytest.mark.parametrize("call", [
    lambda: measure.final_error(np.ones(4) * PS),
    lambda: measure.final_error(None),
    lambda: measure.fitted_lock_point(UNIT[:50], UNIT, FORCED),
    lambda: measure.fitted_lock_point(UNIT, UNIT * 0.5, FORCED),
    lambda: measure.fitted_lock_point(UNIT, np.ones(UNIT.size), FORCED),
    lambda: measure.largest_difference(UNIT, UNIT[:-1], PS),
    lambda: measure.largest_difference(UNIT, UNIT, 0.0),
    lambda: measure.largest_difference(UNIT, [float("nan")] * UNIT.size, PS),
    lambda: measure.explained_error(1e-15, 0.0),
    lambda: measure.explained_error(None, 150e-6),
    lambda: measure.within_lock_band(float("nan"), 20 * PS, 0.0),
    lambda: measure.within_lock_band(0.0, -20 * PS, 0.0),
], ids=["short_tail", "missing", "lengths", "unit_start", "flat_unit", "shapes", "zero_step",
        "nan", "zero_gain", "no_charge", "nan_final", "negative_band"])
def test_comparison_bad_inputs(call):
    with pytest.raises(ValueError):
        call()


# ----------------------------------------------------------------------------
# Leakage and in-loop offset
# ----------------------------------------------------------------------------

def test_mean_current_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    current = 20e-9 * time / 10e-9
    assert measure.mean_current(time, current, 0, 10e-9) == pytest.approx(10e-9)
    assert measure.mean_current(time, current, 5e-9, 10e-9) == pytest.approx(15e-9)


def test_mean_current_keeps_sign_and_scale():
    time = np.linspace(0, 1e-9, 11)
    assert measure.mean_current(time, np.full(11, -40e-9), 0, 1e-9) == pytest.approx(-40e-9)
    assert measure.mean_current(time, np.full(11, 80e-9), 0.25e-9, 0.75e-9) == \
        pytest.approx(80e-9)


@pytest.mark.parametrize("zero, slope", [(3 * PS, 150e-6), (-7 * PS, 120e-6)])
def test_zero_crossing(zero, slope):
    skews = np.linspace(-20, 20, 9) * PS
    found, found_slope = measure.zero_crossing(skews, slope * (skews - zero))
    assert found == pytest.approx(zero, abs=1e-3 * PS)
    assert found_slope == pytest.approx(slope)


def test_zero_crossing_order_free():
    skews = np.linspace(-20, 20, 9) * PS
    values = 150e-6 * (skews - 4 * PS)
    forward = measure.zero_crossing(skews, values)
    backward = measure.zero_crossing(skews[::-1], values[::-1])
    assert forward == pytest.approx(backward)


@pytest.mark.parametrize("skews, decisions, expected", [
    ([-3, -2, -1, 0, 1, 2], [0, 0, 0, 1, 1, 1], (-1, 0, -0.5)),
    ([2, 1, 0, -1, -2, -3], [1, 1, 1, 0, 0, 0], (-1, 0, -0.5)),
    ([-3, -2, -1, 0, 1, 2], [0, 0, 1, 0, 1, 1], (0, -1, -0.5)),
    ([4, 5, 6, 7], [0, 0, 0, 1], (6, 7, 6.5)),
], ids=["rising", "falling", "noisy", "late"])
def test_decision_threshold(skews, decisions, expected):
    found = measure.decision_threshold(np.array(skews) * PS, np.array(decisions, dtype=bool))
    assert found == pytest.approx(tuple(value * PS for value in expected))


@pytest.mark.parametrize("call", [
    lambda: measure.mean_current(np.linspace(0, 1e-9, 11), np.ones(10), 0, 1e-9),
    lambda: measure.mean_current(np.linspace(0, 1e-9, 11), np.ones(11), 0, 2e-9),
    lambda: measure.mean_current(np.linspace(0, 1e-9, 11), None, 0, 1e-9),
    lambda: measure.zero_crossing([1, 2, 3], [1, 2]),
    lambda: measure.zero_crossing([1, 1, 1], [1, 2, 3]),
    lambda: measure.zero_crossing([1, 2, 3], [5, 5, 5]),
    lambda: measure.decision_threshold([1, 2, 3], np.array([True, True, True])),
    lambda: measure.decision_threshold([1, 2, 3], np.array([False, False, False])),
    lambda: measure.decision_threshold([1, 2, 3], [0, 1, 1]),
    lambda: measure.decision_threshold([1, 2, 3], None),
], ids=["lengths", "outside", "missing", "crossing_lengths", "one_skew", "flat",
        "all_high", "all_low", "not_boolean", "no_decisions"])
def test_leak_and_offset_bad_inputs(call):
    with pytest.raises(ValueError):
        call()
