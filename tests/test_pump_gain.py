# ----------------------------------------------------------------------------
# test_pump_gain.py  Zero, arbiter turn and settled code of the in-loop gain
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import pump_gain

PS = 1e-12


def test_zero_is_interpolated_between_the_bracketing_points():
    skews = np.array([-10, -5, 0, 5, 10]) * PS
    charges = 300e-6 * (skews - 2 * PS)
    assert pump_gain.zero_of(skews, charges) == pytest.approx(2 * PS)


@pytest.mark.parametrize("charges", [
    np.array([1.0, 2.0, 3.0]) * 1e-15,           # never turns
    np.array([-1.0, 1.0, -1.0]) * 1e-15,         # turns twice
])
def test_zero_refuses_a_charge_without_one_sign_change(charges):
    with pytest.raises(pump_gain.BenchError):
        pump_gain.zero_of(np.array([-5, 0, 5]) * PS, charges)


def test_arbiter_span_and_turn():
    skews = np.array([-10, -5, 0, 5, 10]) * PS
    assert pump_gain.arbiter_turn(skews, np.array([0, 0, 1, 1, 1])) == (-5 * PS, 0.0)
    assert pump_gain.arbiter_turn(skews, np.array([0, 1, 0, 1, 1])) == ()
    assert pump_gain.arbiter_turn(skews, np.array([1, 1, 0, 0, 0])) == ()
    assert pump_gain.turn_of([(-5 * PS, 0.0), (-2 * PS, 3 * PS)]) == pytest.approx(-1 * PS)
    # spans that do not overlap: the mean of their middles
    assert pump_gain.turn_of([(0.0, 2 * PS), (4 * PS, 6 * PS)]) == pytest.approx(3 * PS)


def test_schedule_leads_in_then_holds_each_skew():
    schedule = pump_gain.schedule_of([1, 2])
    assert schedule == [1] * pump_gain.LEAD_IN + [1] * pump_gain.HELD + \
        [2] * pump_gain.HELD + [2]


def fake_gain(code, zero, span=()):
    return pump_gain.Gain(code=code, vcp=0.55, skews=np.array([]), charges=np.array([]),
                          zero=zero, gain=300e-6, arbiter_zero=float("nan"), arbiter_span=span)


def plant(monkeypatch, step, turn, zero8):
    """fine_gain of a pump whose zero moves `step` a code down, beside an
    arbiter that turns at `turn`, each run's span on its own 5 ps grid."""
    runs = []

    def fine(run_dir, vcp, code, vdd, placing, centre):
        runs.append(code)
        zero = zero8 - (code - 8) * step
        low = centre - 20 * PS + 5 * PS * np.floor((turn - centre + 20 * PS) / (5 * PS))
        return fake_gain(code, zero, (low, low + 5 * PS))

    monkeypatch.setattr(pump_gain, "fine_gain", fine)
    return runs


def test_settled_code_is_the_one_nearest_the_turn(monkeypatch):
    runs = plant(monkeypatch, step=2.8 * PS, turn=3.2 * PS, zero8=-7.9 * PS)
    fallback = fake_gain(8, -7.9 * PS, (1.1 * PS, 6.0 * PS))
    best, turn = pump_gain.settled_gain(None, 0.55, 1.2, None, fallback, (), 7e-6, 150e-12)
    assert best.code == 4
    assert len(runs) <= pump_gain.SETTLE_RUNS
    assert abs(turn - 3.2 * PS) < 2.5 * PS


def test_settled_code_stops_at_the_dac_end(monkeypatch):
    plant(monkeypatch, step=1.0 * PS, turn=30 * PS, zero8=-7.9 * PS)
    fallback = fake_gain(8, -7.9 * PS, ())
    best, _ = pump_gain.settled_gain(None, 0.55, 1.2, None, fallback, (25 * PS, 50 * PS),
                                     7e-6, 150e-12)
    assert best.code == 0


def test_settled_code_needs_an_arbiter_turn():
    fallback = fake_gain(8, -7.9 * PS, ())
    with pytest.raises(pump_gain.BenchError):
        pump_gain.settled_gain(None, 0.55, 1.2, None, fallback, (), 7e-6, 150e-12)


def test_settled_code_may_lie_on_one_side_of_the_turn(monkeypatch):
    # code 6 lies 1.2 ps below the turn and code 5 would lie 1.6 ps above it
    plant(monkeypatch, step=2.8 * PS, turn=2.2 * PS, zero8=-4.6 * PS)
    fallback = fake_gain(8, -4.6 * PS, (0.0, 5.0 * PS))
    best, _ = pump_gain.settled_gain(None, 0.55, 1.2, None, fallback, (), 7e-6, 150e-12)
    assert best.code == 6
