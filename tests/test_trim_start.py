# ----------------------------------------------------------------------------
# test_trim_start.py  Trim bench walk started at the predicted code
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402

LSB_PS = 1.6
WIDTH  = 190e-12
SLOPE  = 2 * trim.ICP


def currents(step_ua=7.0):
    codes = np.arange(16)
    return (90 + step_ua * codes + 0.2 * (codes - 8) ** 2) * 1e-6


def fake_pump(zero_ps, threshold_ps=0.0, mixed=(), runs=None):
    """Static error falling LSB_PS a code with its zero at `zero_ps` codes;
    the arbiter asks up above `threshold_ps`, and differs on the codes in
    `mixed`."""
    def run_code(run_dir, point, code, shift, setting, vdd, pairs, slope=trim.SLOPE_GUESS):
        if runs is not None:
            runs.append(code)
        error = (zero_ps - code) * LSB_PS * 1e-12
        up = int(error > threshold_ps * 1e-12)
        decisions = [0, 1] if code in mixed else [up, up]
        return trim.CodeResult(error, 0.0, -100.0, -90.0, decisions, SLOPE, error, WIDTH)
    return run_code


def walk(monkeypatch, zero_ps, predicted, **options):
    runs = []
    monkeypatch.setattr(trim, "run_code", fake_pump(zero_ps, runs=runs, **options))
    found = trim.trim_walk(None, None, None, vdd=1.2,
                           currents=currents() if predicted else None)
    return found, runs


@pytest.mark.parametrize("zero_ps", [-3.4, 0.6, 2.5, 5.2, 7.9, 8.3, 10.7, 13.1, 18.0])
def test_predicted_start_settles_on_the_code_from_eight(monkeypatch, zero_ps):
    from_eight, _ = walk(monkeypatch, zero_ps, predicted=False)
    started, _ = walk(monkeypatch, zero_ps, predicted=True)
    assert started.code == from_eight.code
    assert started.saturated == from_eight.saturated
    assert started.sequence[-1] == from_eight.sequence[-1]
    assert started.results[8].error == from_eight.results[8].error


def test_saturating_sample_runs_fewer_codes(monkeypatch):
    from_eight, long_runs = walk(monkeypatch, -3.4, predicted=False)
    started, short_runs = walk(monkeypatch, -3.4, predicted=True)
    assert from_eight.saturated and started.saturated
    assert from_eight.sequence == [8, 7, 6, 5, 4, 3, 2, 1, 0, 8]
    assert started.start == 0
    assert len(short_runs) < len(long_runs)


def test_arbiter_offset_moves_the_rest_the_same_way(monkeypatch):
    for threshold in (-4.0, 4.0):
        runs = []
        monkeypatch.setattr(trim, "run_code", fake_pump(4.2, threshold, runs=runs))
        from_eight = trim.trim_walk(None, None, None, vdd=1.2)
        monkeypatch.setattr(trim, "run_code", fake_pump(4.2, threshold))
        started = trim.trim_walk(None, None, None, vdd=1.2, currents=currents())
        assert started.code == from_eight.code


def test_undecided_code_stops_both_walks(monkeypatch):
    from_eight, _ = walk(monkeypatch, 2.5, predicted=False, mixed=(3,))
    started, _ = walk(monkeypatch, 2.5, predicted=True, mixed=(3,))
    assert from_eight.code == 3
    assert started.code == 3


def test_undecided_code_eight_walks_from_eight(monkeypatch):
    started, runs = walk(monkeypatch, 2.5, predicted=True, mixed=(8,))
    assert started.start == 8
    assert runs[0] == 8


def test_next_probe_stops_short_of_a_known_code():
    errors = np.linspace(8, -7, 16) * 1e-12
    assert trim.next_probe(errors, 1, 8, None) == 8
    assert trim.next_probe(-errors, -1, 8, None) == 0
    assert trim.next_probe(-errors, -1, 8, 3) == 4
    assert trim.next_probe(np.full(16, 1e-12), -1, 8, 3) == 5


def test_prediction_needs_code_eight():
    with pytest.raises(KeyError):
        trim.predicted_errors(currents(), {})
