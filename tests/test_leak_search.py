# ----------------------------------------------------------------------------
# test_leak_search.py  Band search of the leak bench on synthetic curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import leak
from model import search

TARGET = leak.loop.F_TARGET


def curves(offset, seed=0):
    """Eight rising, ordered tuning curves, band 4 at 0.25 V `offset` from target."""
    rng = np.random.default_rng(seed)
    voltages = np.array(leak.VOLTAGES)
    bands = []
    for band in range(search.BANDS):
        start = TARGET + offset + (band - 4) * 150e6
        bands.append(start + 900e6 * (voltages - voltages[0]) * (1 - 0.2 * voltages)
                     + rng.uniform(-5e6, 5e6))
    return np.array(bands)


def measured(table):
    asked = []

    def frequency(band, index):
        asked.append((band, index))
        return table[band, index]
    return frequency, asked


@pytest.mark.parametrize("offset", np.linspace(-1.2e9, 0.6e9, 37))
def test_same_lock_point_as_the_full_search(offset):
    table = curves(offset, seed=int(abs(offset) / 1e6))
    full = search.band_search(list(leak.VOLTAGES), table, target=TARGET)
    frequency, asked = measured(table)
    if full.search_failed:
        with pytest.raises(leak.loop.BenchError):
            leak.lock_point(frequency)
        return
    band, lock_voltage, visited = leak.lock_point(frequency)
    assert (band, lock_voltage, visited) == (full.band, full.lock_voltage, full.visited)
    assert len(asked) == len(set(asked)) <= 3 * len(visited)


def test_start_band_locking_takes_two_points():
    table = curves(-100e6)
    frequency, asked = measured(table)
    band, lock_voltage, _ = leak.lock_point(frequency)
    assert band == search.START_BAND
    assert 0.25 < lock_voltage < 0.45
    assert sorted(asked) == [(4, 0), (4, 1)]


def test_falling_curve_raises():
    table = curves(-100e6)
    table[4, 0] = table[4, 1] + 1e6
    frequency, _ = measured(table)
    with pytest.raises(ValueError):
        leak.lock_point(frequency)


def test_crossed_bands_raise():
    table = curves(300e6)
    table[3, 0] = table[4, 0] + 1e6
    frequency, _ = measured(table)
    with pytest.raises(ValueError):
        leak.lock_point(frequency)
