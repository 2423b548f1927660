# ----------------------------------------------------------------------------
# test_search.py  Band search on synthetic tuning curves
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import search

VOLTAGES        = np.linspace(0.25, 0.85, 7)
KVCO            = 250e6
BAND_STEP       = 80e6
TARGET          = 4.8e9


def linear_curves(target_band, lock_voltage, step=BAND_STEP):
    """Curves on which `target_band` reaches the target at `lock_voltage`."""
    bands = np.arange(search.BANDS)[:, None]
    return TARGET + (bands - target_band) * step + KVCO * (VOLTAGES - lock_voltage)


def write_csv(path, voltages, frequencies, header=True):
    lines = ["band,vctrl,freq_hz"] if header else []
    for band, curve in enumerate(frequencies):
        lines += [f"{band},{voltage:.4f},{frequency:.6e}" for voltage, frequency in zip(voltages, curve)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ----------------------------------------------------------------------------
# Search outcomes
# ----------------------------------------------------------------------------

def test_target_in_start_band():
    result = search.band_search(VOLTAGES, linear_curves(4, 0.55))

    assert result.search_failed is False
    assert result.band == 4
    assert result.visited == (4,)
    assert result.lock_voltage == pytest.approx(0.55, abs=1e-9)
    assert result.kvco == pytest.approx(KVCO, rel=1e-9)


def test_whi_steps_up_to_band_six():
    result = search.band_search(VOLTAGES, linear_curves(6, 0.55))

    assert result.visited == (4, 5, 6)
    assert result.band == 6
    assert result.lock_voltage == pytest.approx(0.55, abs=1e-9)


def test_wlo_steps_down_to_band_one():
    result = search.band_search(VOLTAGES, linear_curves(1, 0.40))

    assert result.visited == (4, 3, 2, 1)
    assert result.lock_voltage == pytest.approx(0.40, abs=1e-9)


def test_target_below_band_zero_fails():
    result = search.band_search(VOLTAGES, linear_curves(-1, 0.55))

    assert result.search_failed is True
    assert result.visited == (4, 3, 2, 1, 0)
    assert result.band == 0
    assert result.lock_voltage is None and result.kvco is None


def test_target_above_band_seven_fails():
    result = search.band_search(VOLTAGES, linear_curves(8, 0.55))

    assert result.search_failed is True
    assert result.visited == (4, 5, 6, 7)
    assert result.band == 7


def test_gap_between_bands_fails_after_eight_steps():
    # Bands 4 and 5 leave a gap around the target and the search alternates
    frequencies = linear_curves(4, 0.55, step=400e6)
    frequencies[:5] -= 300e6

    result = search.band_search(VOLTAGES, frequencies)

    assert result.search_failed is True
    assert result.visited == (4, 5, 4, 5, 4, 5, 4, 5, 4)


# ----------------------------------------------------------------------------
# Comparator trips
# ----------------------------------------------------------------------------

def test_lock_just_above_whi_trip_steps_band():
    result = search.band_search(VOLTAGES, linear_curves(4, 0.81), whi_trip=0.80)

    assert result.visited == (4, 5)
    assert result.lock_voltage == pytest.approx(0.81 - BAND_STEP / KVCO, abs=1e-9)


def test_lock_just_below_whi_trip_stays():
    result = search.band_search(VOLTAGES, linear_curves(4, 0.79), whi_trip=0.80)

    assert result.visited == (4,)
    assert result.lock_voltage == pytest.approx(0.79, abs=1e-9)


def test_lock_just_below_wlo_trip_steps_band():
    result = search.band_search(VOLTAGES, linear_curves(4, 0.29), wlo_trip=0.30)

    assert result.visited == (4, 3)
    assert result.lock_voltage == pytest.approx(0.29 + BAND_STEP / KVCO, abs=1e-9)


def test_kvco_is_local_slope():
    curvature = -200e6
    frequencies = linear_curves(4, 0.55) + curvature * (VOLTAGES - 0.55) ** 2

    result = search.band_search(VOLTAGES, frequencies)

    assert result.lock_voltage == pytest.approx(0.55, abs=2e-3)
    expected = KVCO + 2 * curvature * (result.lock_voltage - 0.55)
    assert result.kvco == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Bad curves
# ----------------------------------------------------------------------------

def test_bands_out_of_order_raise():
    frequencies = linear_curves(4, 0.55)
    frequencies[[3, 4]] = frequencies[[4, 3]]

    with pytest.raises(ValueError, match="band 4 is not above band 3"):
        search.band_search(VOLTAGES, frequencies)


@pytest.mark.parametrize("voltages, frequencies, message", [
    (None, linear_curves(4, 0.55), "missing"),
    (VOLTAGES, linear_curves(4, 0.55)[:7], "shape"),
    (VOLTAGES, np.where(np.eye(8, 7) > 0, np.nan, linear_curves(4, 0.55)), "non-finite"),
    (VOLTAGES[::-1], linear_curves(4, 0.55), "not strictly increasing"),
    (VOLTAGES, linear_curves(4, 0.55)[:, ::-1], "does not rise"),
], ids=["missing", "seven_bands", "nan", "voltage_order", "falling_curve"])
def test_bad_curves_raise(voltages, frequencies, message):
    with pytest.raises(ValueError, match=message):
        search.band_search(voltages, frequencies)


def test_crossed_trips_raise():
    with pytest.raises(ValueError, match="not below WHI trip"):
        search.band_search(VOLTAGES, linear_curves(4, 0.55), wlo_trip=0.85, whi_trip=0.25)


# ----------------------------------------------------------------------------
# Tuning curve CSV
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("header", [True, False])
def test_csv_round_trip(tmp_path, header):
    frequencies = linear_curves(6, 0.55)
    path = write_csv(tmp_path / "curves.csv", VOLTAGES, frequencies, header)

    voltages, read = search.read_tuning_csv(path)

    assert voltages == pytest.approx(VOLTAGES, abs=1e-4)
    assert read == pytest.approx(frequencies, rel=1e-6)
    assert search.band_search(voltages, read).visited == (4, 5, 6)


def test_csv_rows_in_any_order(tmp_path):
    path = write_csv(tmp_path / "curves.csv", VOLTAGES, linear_curves(4, 0.55))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")

    voltages, frequencies = search.read_tuning_csv(path)

    assert voltages == pytest.approx(VOLTAGES, abs=1e-4)
    assert frequencies == pytest.approx(linear_curves(4, 0.55), rel=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:10] + ["1,0.55O0,4.7e9"] + lines[11:], "garbled"),
    (lambda lines: lines[:10] + ["1,0.5500"] + lines[11:], "2 fields"),
    (lambda lines: lines[:10] + ["1,0.5500,4.7e9,x"] + lines[11:], "4 fields"),
    (lambda lines: lines[:10] + ["1,0.5500,nan"] + lines[11:], "out of range"),
    (lambda lines: lines[:10] + ["9,0.5500,4.7e9"] + lines[11:], "out of range"),
    (lambda lines: lines[:10] + lines[11:], "band 1 has points"),
    (lambda lines: lines[:10] + [lines[9]] + lines[11:], "appears twice"),
    (lambda lines: [line for line in lines if not line.startswith("3,")], r"bands \[3\]"),
    (lambda lines: lines[:1], "no tuning points"),
], ids=["garbled_number", "short_row", "long_row", "nan", "band_range", "missing_point",
        "duplicate", "missing_band", "empty"])
def test_bad_csv_raises(tmp_path, edit, message):
    path = write_csv(tmp_path / "curves.csv", VOLTAGES, linear_curves(4, 0.55))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")

    with pytest.raises(ValueError, match=message):
        search.read_tuning_csv(path)


def test_missing_csv_raises(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        search.read_tuning_csv(tmp_path / "absent.csv")


# ----------------------------------------------------------------------------
# Curves measured on demand
# ----------------------------------------------------------------------------

def test_search_measures_only_visited_bands():
    frequencies = linear_curves(6, 0.55)
    asked = []

    def measure_band(band):
        asked.append(band)
        return frequencies[band]

    result = search.band_search(VOLTAGES, measure_band)
    assert result == search.band_search(VOLTAGES, frequencies)
    assert asked == [4, 5, 6]


def test_search_refuses_visited_bands_out_of_order():
    frequencies = linear_curves(6, 0.55)
    frequencies[5] = frequencies[4] - 1e6
    with pytest.raises(ValueError, match="not in order"):
        search.band_search(VOLTAGES, lambda band: frequencies[band])


def test_search_refuses_falling_visited_curve():
    frequencies = linear_curves(4, 0.55)
    with pytest.raises(ValueError, match="does not rise"):
        search.band_search(VOLTAGES, lambda band: frequencies[band][::-1])


def test_csv_comment_lines_are_skipped(tmp_path):
    path = write_csv(tmp_path / "curves.csv", VOLTAGES, linear_curves(4, 0.55))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(["# generated", "# twice"] + lines[:5] + ["# between"] + lines[5:]) + "\n")

    voltages, frequencies = search.read_tuning_csv(path)

    assert frequencies == pytest.approx(linear_curves(4, 0.55), rel=1e-6)


# ----------------------------------------------------------------------------
# One search decision
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("band, high, low, steps, expected", [
    (4, False, False, 0, (4, False)),
    (4, True, False, 0, (5, False)),
    (4, False, True, 3, (3, False)),
    (7, True, False, 3, (7, True)),
    (0, False, True, 4, (0, True)),
    (2, True, False, 8, (2, True)),
    (2, True, False, 7, (3, False)),
], ids=["neither", "whi", "wlo", "past_top", "past_bottom", "ninth_step", "eighth_step"])
def test_next_band(band, high, low, steps, expected):
    assert search.next_band(band, high, low, steps) == expected
