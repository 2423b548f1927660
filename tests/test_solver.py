# ----------------------------------------------------------------------------
# test_solver.py  Edge breakpoints of the pump-side decks
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import solver  # noqa: E402

PS = 1e-12
PERIOD = 1 / 150e6


def breakpoints(setting, edges):
    lines = setting.edge_lines(edges)
    text = lines[0].split("pwl(")[1].rstrip(")")
    values = np.array(text.split(), dtype=float)
    return values[0::2][1:]


def test_breakpoints_fill_each_window():
    setting = solver.EdgeSetting("test", spacing=2 * PS, coarse=20 * PS, start=10 * PS,
                                 stop=110 * PS)
    edges = 1e-9 + PERIOD * np.arange(3)

    points = breakpoints(setting, edges)

    assert points.size == 3 * 51
    offsets = points - edges[np.searchsorted(edges, points) - 1]
    assert offsets.min() == pytest.approx(10 * PS, abs=1e-15)
    assert offsets.max() == pytest.approx(110 * PS, abs=1e-15)
    assert np.diff(points).min() == pytest.approx(2 * PS, rel=1e-6)


def test_no_breakpoints_without_spacing():
    setting = solver.EdgeSetting("coarse", spacing=0, coarse=20 * PS)
    assert setting.edge_lines([1e-9, 2e-9]) == []


@pytest.mark.parametrize("start", [0.0, -50 * PS], ids=["after", "around"])
def test_window_steps_split_inside_and_outside(start):
    setting = solver.EdgeSetting("test", spacing=2 * PS, coarse=20 * PS, start=start,
                                 stop=300 * PS)
    edges = 1e-9 + PERIOD * np.arange(4)
    inside = np.concatenate([np.arange(e + start, e + 300 * PS, 0.5 * PS) for e in edges])
    outside = np.arange(0.0, edges[-1] + PERIOD, 7 * PS)
    outside = outside[np.all(np.abs(outside[:, None] - edges - 150 * PS) > 200 * PS, axis=1)]
    times = np.unique(np.concatenate((inside, outside)))

    fine, coarse = setting.window_steps(times, edges)

    assert fine <= 0.5 * PS + 1e-18
    assert coarse >= 7 * PS


def test_deck_carries_setting():
    setting = solver.EdgeSetting("test", spacing=2 * PS, coarse=20 * PS, trtol=1,
                                 reltol=1e-4)
    text = setting.deck("title", ["R1 a 0 1k"], 10e-9, ["v(a)"], "a.dat", [1e-9])

    assert text.splitlines()[0] == "* title"
    assert ".option method=trap trtol=1 reltol=0.0001" in text
    assert "set xtrtol=1" in text
    assert "Vedges edgebp 0 pwl(" in text
