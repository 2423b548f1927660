# ----------------------------------------------------------------------------
# test_blocks.py  Block measurements against known answers
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from model import blocks

ROOT = pathlib.Path(__file__).resolve().parent.parent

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


# ----------------------------------------------------------------------------
# Stepped oscillator runs
# ----------------------------------------------------------------------------

STEP_TIME = np.linspace(0, 6e-9, 60001)
STEP_ENDS = np.array([2e-9, 4e-9, 6e-9])


def _stepped_tank(freqs):
    # phase accumulates at each point's frequency up to its end
    rate = np.select([STEP_TIME <= end for end in STEP_ENDS], freqs)
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(STEP_TIME))))
    return np.sin(2 * math.pi * phase + 0.3)


@pytest.mark.parametrize("edge", [0.03, 0.47, 0.51, 0.99])
@pytest.mark.parametrize("start", [None, 1, 8, 9, 15])
def test_grid_edge_walk_matches_bisection(edge, start):
    asked = []

    def holds(value):
        asked.append(value)
        return value < edge

    middle, index = blocks.grid_edge(holds, 0.0, 1.0, 4, start)
    assert middle == pytest.approx((math.floor(edge * 16) + 0.5) / 16)
    assert index == math.floor(edge * 16)
    assert len(asked) == len(set(asked))
    assert all(0 < value < 1 for value in asked)


def test_grid_edge_walk_asks_twice_beside_its_start():
    asked = []
    blocks.grid_edge(lambda value: asked.append(value) or value < -0.31, -10.0, 10.0, 5, 16)
    assert asked == [0.0, -0.625]


def test_grid_edge_refuses_bad_start():
    with pytest.raises(ValueError, match="inner point"):
        blocks.grid_edge(lambda value: True, 0.0, 1.0, 4, 16)


def test_crossings_of_sine():
    found = blocks.rising_crossings(STEP_TIME, np.sin(2 * math.pi * 1e9 * STEP_TIME - 0.5))
    assert found[:3] == pytest.approx(0.5 / (2 * math.pi * 1e9) + np.arange(3) * 1e-9, abs=1e-14)


@pytest.mark.parametrize("freqs", [(4.7e9, 4.8e9, 4.9e9), (4.9e9, 4.8e9, 4.7e9)],
                         ids=["rising", "falling"])
def test_point_cycles_in_both_orders(freqs):
    found, firsts, lasts = blocks.point_cycles(STEP_TIME, _stepped_tank(freqs), STEP_ENDS, 1e-9)
    assert found == pytest.approx(freqs, rel=2e-5)
    assert np.all(lasts <= STEP_ENDS) and np.all(firsts > STEP_ENDS - 1e-9)


def test_point_cycles_refuse_stopped_oscillator():
    with pytest.raises(ValueError, match="not running"):
        blocks.point_cycles(STEP_TIME, np.full(STEP_TIME.size, 0.1), STEP_ENDS, 1e-9)
    with pytest.raises(ValueError, match="overlap"):
        blocks.point_cycles(STEP_TIME, _stepped_tank((5e9, 5e9, 5e9)), [3e-9, 4e-9], 1.5e-9)


def test_loads_of_known_capacitor():
    # 0.8 pF charged by 0.2 V steps at each end, plus 50 nA of leak
    capacitance, leak = 0.8e-12, 50e-9
    voltages = np.array([0.25, 0.45, 0.65])
    current = np.full(STEP_TIME.size, leak)
    for end, step in zip(STEP_ENDS[:-1], np.diff(voltages)):
        current += np.where((STEP_TIME > end) & (STEP_TIME <= end + 0.1e-9),
                            capacitance * step / 0.1e-9, 0.0)
    firsts, lasts = STEP_ENDS - 0.9e-9, STEP_ENDS - 0.05e-9
    charges, means = blocks.point_charges(STEP_TIME, current, firsts, lasts)
    assert means == pytest.approx([leak] * 3, rel=1e-6)
    loads = blocks.step_loads(voltages, charges, means, lasts)
    assert loads == pytest.approx([capacitance] * 2, rel=1e-3)


def test_loads_refuse_bad_steps():
    with pytest.raises(ValueError, match="share"):
        blocks.step_loads([0.3, 0.3], [0, 1e-15], [0, 0], [1e-9, 2e-9])
    with pytest.raises(ValueError, match="positive"):
        blocks.step_loads([0.3, 0.5], [1e-13, 0], [0, 0], [1e-9, 2e-9])


def test_tuning_gain_of_line():
    voltages = np.array([0.45, 0.475, 0.5])
    assert blocks.tuning_gain(voltages, 4.8e9 + 250e6 * voltages) == pytest.approx(250e6)


def test_tuning_gain_refuses_falling_and_singular():
    with pytest.raises(ValueError, match="does not rise"):
        blocks.tuning_gain([0.45, 0.5], [4.81e9, 4.80e9])
    with pytest.raises(ValueError, match="same control voltage"):
        blocks.tuning_gain([0.5, 0.5], [4.80e9, 4.81e9])
    with pytest.raises(ValueError):
        blocks.tuning_gain([0.45, 0.5], [4.80e9, math.nan])


# ----------------------------------------------------------------------------
# Bench refusals before any simulation
# ----------------------------------------------------------------------------

def _bench(tmp_path, *args, **env):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model_bench.py"),
                           "--dir", str(tmp_path / "run"), *args],
                          capture_output=True, text=True, timeout=60,
                          env={**os.environ, **env})


def test_bench_refuses_missing_corner_file(tmp_path):
    result = _bench(tmp_path, SIGNOFF_HEADER=str(tmp_path / "none.spice"),
                    SIGNOFF_NETLIST=str(tmp_path / "none.spice"))
    assert result.returncode == 1
    assert "SIGNOFF_HEADER names" in result.stderr and "does not exist" in result.stderr
    assert " = " not in result.stdout


def test_bench_refuses_unknown_corner(tmp_path):
    result = _bench(tmp_path, "--corner", "nokit")
    assert result.returncode == 1
    assert "corner nokit is not in the limits file" in result.stderr
    assert " = " not in result.stdout


def test_sweep_point_loads_average_neighbouring_steps():
    sys.path.insert(0, str(ROOT / "benches"))
    import model_sweep
    assert model_sweep.point_loads([1e-12, 3e-12, 2e-12]) == pytest.approx(
        [1e-12, 2e-12, 2.5e-12, 2e-12])
