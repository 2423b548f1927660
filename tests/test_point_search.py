# ----------------------------------------------------------------------------
# test_point_search.py  Band search on demand, on synthetic curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import search

TARGET = 4.8e9
VOLTAGES = (0.25, 0.45, 0.65, 0.85)


def curves(offset, seed=0):
    """Eight rising, ordered tuning curves, band 4 at 0.25 V `offset` from target."""
    rng = np.random.default_rng(seed)
    voltages = np.array(VOLTAGES)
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
def test_same_result_as_the_full_search(offset):
    table = curves(offset, seed=int(abs(offset) / 1e6))
    full = search.band_search(list(VOLTAGES), table, target=TARGET)
    frequency, asked = measured(table)
    found = search.point_search(VOLTAGES, frequency, target=TARGET)
    assert found == full
    assert len(asked) == len(set(asked))
    if not full.search_failed:
        assert len(asked) <= len(VOLTAGES) + 2 * (len(full.visited) - 1)


def test_start_band_locking_takes_its_own_points():
    table = curves(-100e6)
    frequency, asked = measured(table)
    found = search.point_search(VOLTAGES, frequency, target=TARGET)
    assert found.band == search.START_BAND
    assert 0.25 < found.lock_voltage < 0.45
    assert sorted(asked) == [(4, index) for index in range(len(VOLTAGES))]


def test_falling_curve_raises():
    table = curves(-100e6)
    table[4, 2] = table[4, 1] - 1e6
    frequency, _ = measured(table)
    with pytest.raises(ValueError):
        search.point_search(VOLTAGES, frequency, target=TARGET)


def test_crossed_bands_raise():
    table = curves(300e6)
    table[3, 0] = table[4, 0] + 1e6
    frequency, _ = measured(table)
    with pytest.raises(ValueError):
        search.point_search(VOLTAGES, frequency, target=TARGET)
