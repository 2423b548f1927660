# ----------------------------------------------------------------------------
# test_trim_lock_point.py  Trim bench band search on measured points
# ----------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import trim  # noqa: E402
from model import search  # noqa: E402


def curves(lowest_ghz):
    """Rising curves 0.35 GHz apart, band 0 from `lowest_ghz` at 0.25 V."""
    voltages = np.array(trim.LOCK_VOLTAGES)
    return np.array([(lowest_ghz + 0.35 * band) * 1e9 + 0.6e9 * (voltages - 0.25)
                     + 0.1e9 * (voltages - 0.25) ** 2 for band in range(search.BANDS)])


@pytest.mark.parametrize("lowest_ghz", [2.9, 3.3, 3.7, 3.9, 4.1, 4.2, 4.55, 4.8, 5.5])
def test_same_result_as_the_full_search(monkeypatch, lowest_ghz):
    table = curves(lowest_ghz)
    measured = []

    def tuning_point(run_dir, band, vctrl):
        measured.append((band, vctrl))
        return float(table[band][trim.LOCK_VOLTAGES.index(vctrl)])

    monkeypatch.setattr(loop, "tuning_point", tuning_point)
    full = search.band_search(list(trim.LOCK_VOLTAGES), table, target=loop.F_TARGET)
    if full.search_failed:
        with pytest.raises(loop.BenchError):
            trim.lock_point(None)
        return
    found = trim.lock_point(None)
    assert (found.band, found.visited) == (full.band, full.visited)
    assert found.lock_voltage == full.lock_voltage
    assert found.kvco == full.kvco
    assert len(measured) == len(set(measured))
    assert len(measured) <= len(trim.LOCK_VOLTAGES) + 2 * (len(full.visited) - 1)


def test_falling_curve_stops_the_search(monkeypatch):
    table = curves(3.3)
    table[4, 1:3] = table[4, 2:0:-1]
    monkeypatch.setattr(loop, "tuning_point",
                        lambda run_dir, band, vctrl: float(table[band][trim.LOCK_VOLTAGES.index(vctrl)]))
    with pytest.raises(loop.BenchError, match="does not rise"):
        trim.lock_point(None)
