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
