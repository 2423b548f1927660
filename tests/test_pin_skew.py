# ----------------------------------------------------------------------------
# test_pin_skew.py  REF and FB pin skew of the hand-wired PFD decks
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import loop, solver

VDD = 1.2
FIRST = 1.2e-9


def square(times, first):
    """0 to VDD square wave at the REF period, 10 ps ramps, rising at `first`."""
    corners, levels = [0.0], [0.0]
    for edge in first + loop.T_REF * np.arange(loop.PIN_CYCLES):
        for at, level in ((-5e-12, 0), (5e-12, VDD), (loop.T_REF / 2 - 5e-12, VDD),
                          (loop.T_REF / 2 + 5e-12, 0)):
            corners.append(edge + at)
            levels.append(level)
    return np.interp(times, corners, levels)


def run_with(monkeypatch, tmp_path, fb_lag):
    """pin_skew on a pins.dat whose FB rises `fb_lag` after REFI."""
    def run(text, run_dir, name):
        times = np.arange(0, 1e-9 + loop.PIN_CYCLES * loop.T_REF, 1e-12)
        refi, fb = square(times, FIRST), square(times, FIRST + fb_lag)
        np.savetxt(tmp_path / "pins.dat", np.column_stack([times, refi, times, fb]))
        return ""
    monkeypatch.setattr(loop.ngspice, "run", run)
    monkeypatch.setattr(loop.ngspice, "corner_vdd_temp", lambda corner="tt": (VDD, 27.0))
    return loop.pin_skew(tmp_path, solver.EDGE)


@pytest.mark.parametrize("lag", [2.0e-12, -1.5e-12], ids=["fb_later", "fb_earlier"])
def test_skew_is_fb_less_ref_in_both_orders(monkeypatch, tmp_path, lag):
    assert run_with(monkeypatch, tmp_path, lag) == pytest.approx(lag, abs=0.05e-12)


def test_skew_beyond_limit_fails(monkeypatch, tmp_path):
    with pytest.raises(loop.BenchError, match="after REF"):
        run_with(monkeypatch, tmp_path, 2 * loop.PIN_SKEW_LIMIT)


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(loop.ngspice, "run", lambda text, run_dir, name: "")
    with pytest.raises(ValueError):
        loop.pin_skew(tmp_path, solver.EDGE)


def test_fb_advance_moves_every_fb_source():
    text = loop.pump_gain_deck(0.45, 8, skews=(-100e-12, 100e-12), fb_advance=2e-12)
    starts = [float(line.split()[5]) for line in text.splitlines() if line.startswith("Vfb")]
    assert starts == pytest.approx([1e-9 - 102e-12, 1e-9 + 98e-12])
    assert text.count(" refin") == 2 and text.count(" fb_driver") == 2
