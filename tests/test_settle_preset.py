# ----------------------------------------------------------------------------
# test_settle_preset.py  Settle preset from two skew sweeps
# ----------------------------------------------------------------------------

import pytest

from benches import settle


def test_meeting_between_codes():
    assert settle.meeting_code((9, 13), [3.4e-12, -0.6e-12]) == pytest.approx(12.4)


def test_meeting_beyond_second_code():
    assert settle.meeting_code((7, 3), [-1.0e-12, -0.2e-12]) == pytest.approx(2.0)


def test_meeting_held_to_range():
    assert settle.meeting_code((12, 15), [3.0e-12, 2.0e-12]) == 15.0


def test_gap_that_does_not_close_fails():
    with pytest.raises(settle.loop.BenchError, match="does not move toward"):
        settle.meeting_code((9, 13), [1.0e-12, 2.0e-12])


def sweep(span, zero, arb=1.0e-12):
    return settle.offset.Sweep(span, 0.0, 0.0, zero, 0.0, 0.0, arb)


def test_sweep_holds_window_inside():
    assert settle.sweep_holds(sweep((-68e-12, 39e-12), 1.9e-12))


def test_sweep_window_past_end():
    assert not settle.sweep_holds(sweep((-96e-12, 12e-12), -7e-12))


def test_sweep_window_before_settled_cycles():
    assert not settle.sweep_holds(sweep((-47e-12, 59e-12), -20e-12))


def test_sweep_cycles_from_earlier_end():
    # the earlier sweep ended 5 ps below its sources after 52 cycles
    assert settle.sweep_cycles(sweep((-68e-12, 39e-12), 1.9e-12), 52, 22e-12) == 46


def test_sweep_cycles_held_to_full_length():
    assert settle.sweep_cycles(sweep((-96e-12, 12e-12), -13e-12), 52, 41e-12) == 60
