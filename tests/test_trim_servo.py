# ----------------------------------------------------------------------------
# test_trim_servo.py  Trim bench servo slope and retries
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

PS = 1e-12
WIDTH = 190e-12


def test_slope_needs_spread():
    assert trim.charge_slope([(-10 * PS, 0.1e-15)]) is None
    assert trim.charge_slope([(-10 * PS, 0.1e-15), (-10.3 * PS, 0.09e-15)]) is None
    pairs = [(e * PS, 30e-6 * (e + 10) * PS) for e in (-12.0, -11.0, -9.5)]
    assert trim.charge_slope(pairs) == pytest.approx(30e-6, rel=1e-6)


def linear_pump(slope, zero_ps, runs):
    """Servo pairs on a pump whose charge a cycle is `slope` times the error
    from `zero_ps`, with the FB pins 0.4 ps ahead of the source."""
    def run_code(run_dir, point, code, shift, setting, vdd, pairs, gain_slope=trim.SLOPE_GUESS):
        runs.append((code, shift, pairs, gain_slope))
        zero = (zero_ps - 1.6 * (8 - code)) * PS
        points, position = [], shift
        for _ in range(pairs):
            error = position - 0.4 * PS
            charge = slope * (error - zero)
            points.append((error, charge))
            last = position
            position -= trim.SERVO_GAIN * charge / gain_slope
        residual = points[-1][0] - points[-2][0]
        decisions = [1, 1] if points[-1][0] < 0 else [0, 0]
        return trim.CodeResult(points[-1][0], residual, -100.0, -90.0, decisions,
                               trim.charge_slope(points), last, WIDTH,
                               charge=points[-1][1], pairs=points)
    return run_code


@pytest.mark.parametrize("slope", [30e-6, 230e-6])
def test_retries_settle_on_the_zero(monkeypatch, slope):
    runs = []
    monkeypatch.setattr(trim, "run_code", linear_pump(slope, -20.0, runs))
    found = trim.trim_walk(None, None, None, vdd=1.2)
    code8 = [run for run in runs if run[0] == 8]

    assert len(code8) <= 2
    assert abs(found.results[8].residual) <= trim.SERVO_RESIDUAL
    assert found.results[8].error == pytest.approx(-20 * PS, abs=0.3 * PS)
    assert code8[-1][3] == pytest.approx(slope, rel=1e-6)
