# ----------------------------------------------------------------------------
# test_blocks.py  Block measurements against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import blocks

TIME = np.linspace(0, 2e-6, 20001)


def _rise(start, tau, final=20e-6):
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_settle_of_exponential():
    # within 5 % after tau ln 20
    tau = 100e-9
    settle, final = blocks.settle_time(TIME, _rise(50e-9, tau), 50e-9, (1.8e-6, 2e-6))
    assert settle == pytest.approx(tau * math.log(20), rel=2e-3)
    assert final == pytest.approx(20e-6, rel=1e-6)


def test_settle_from_above():
    current = 20e-6 * (1 + 0.5 * np.exp(-TIME / 50e-9))
    settle, _ = blocks.settle_time(TIME, current, 0.0, (1.8e-6, 2e-6))
    assert settle == pytest.approx(50e-9 * math.log(10), rel=2e-3)


@pytest.mark.parametrize("order", [(100e-9, 300e-9), (300e-9, 100e-9)], ids=["slow_last", "slow_first"])
def test_worst_settle_in_both_orders(order):
    currents = [_rise(50e-9, tau) for tau in order]
    worst, finals = blocks.worst_settle(TIME, currents, 50e-9, (1.8e-6, 2e-6))
    assert worst == pytest.approx(300e-9 * math.log(20), rel=0.02)
    assert len(finals) == 2


def test_dead_output_never_settles():
    settle, final = blocks.settle_time(TIME, np.zeros(TIME.size), 50e-9, (1.8e-6, 2e-6))
    assert settle == math.inf and final == 0


def test_settle_bad_inputs():
    with pytest.raises(ValueError):
        blocks.settle_time(TIME, np.zeros(10), 0.0, (1e-6, 2e-6))
    with pytest.raises(ValueError):
        blocks.settle_time(TIME, np.full(TIME.size, np.nan), 0.0, (1e-6, 2e-6))
    with pytest.raises(ValueError):
        blocks.settle_time(TIME, np.ones(TIME.size), 1.5e-6, (1e-6, 2e-6))


@pytest.mark.parametrize("up, down", [((1.0e-9, 1.20e-9), (1.05e-9, 1.21e-9)),
                                      ((1.05e-9, 1.21e-9), (1.0e-9, 1.20e-9))],
                         ids=["up_first", "dn_first"])
def test_reset_pulse_both_orders(up, down):
    assert blocks.reset_pulse(*up, *down) == pytest.approx(150e-12)


def test_reset_pulse_bad_edges():
    with pytest.raises(ValueError):
        blocks.reset_pulse(1e-9, 0.9e-9, 1e-9, 1.1e-9)
    with pytest.raises(ValueError):
        blocks.reset_pulse(1e-9, 1.1e-9, 2e-9, 2.1e-9)
    with pytest.raises(ValueError):
        blocks.reset_pulse(1e-9, math.nan, 1e-9, 1.1e-9)
