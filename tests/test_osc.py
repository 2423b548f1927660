# ----------------------------------------------------------------------------
# test_osc.py  Tuning and swing figures of the osc bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import osc
from model import search

VOLTAGES = osc.VOLTAGES
KVCO     = 250e-3          # GHz/V
STEP     = 0.08            # GHz a band


def curves(low=4.50, step=STEP, kvco=KVCO):
    bands = np.arange(osc.BANDS)[:, None]
    return low + bands * step + kvco * (VOLTAGES - VOLTAGES[0])


def point_waves(freqs_ghz, tank_v=0.5, out_v=0.35, step=1e-12):
    """Sine waves that hold each point's frequency over the whole point."""
    ends = osc.point_ends()
    time = np.arange(0, ends[-1] + step / 2, step)
    index = np.minimum(np.searchsorted(ends, time), len(ends) - 1)
    freq = np.asarray(freqs_ghz)[index] * 1e9
    phase = 2 * np.pi * np.cumsum(freq) * step
    wave = {"tp": tank_v / 2 * np.sin(phase), "tn": -tank_v / 2 * np.sin(phase),
            "outp": out_v / 2 * np.sin(phase), "outn": -out_v / 2 * np.sin(phase)}
    return time, wave


# ----------------------------------------------------------------------------
# Gain, range and overlap
# ----------------------------------------------------------------------------

def test_slopes_in_mhz_per_volt():
    freq = curves()
    assert osc.slopes(VOLTAGES, freq) == pytest.approx(np.full((8, 6), 250.0))


def test_slopes_follow_the_sign():
    freq = curves(kvco=-KVCO)
    assert np.all(osc.slopes(VOLTAGES, freq) == pytest.approx(-250.0))


def test_coverage_spans_the_joined_bands():
    low, high = osc.coverage(curves())
    assert low == pytest.approx(4.50)
    assert high == pytest.approx(4.50 + 7 * STEP + 0.15)


def test_coverage_stops_at_a_gap():
    freq = curves()
    freq[6:] += 0.2
    low, high = osc.coverage(freq)
    assert low == pytest.approx(4.50)
    assert high == pytest.approx(4.50 + 5 * STEP + 0.15)


def test_coverage_without_the_centre():
    assert osc.coverage(curves(low=5.0)) is None


def test_overlap_share_of_the_narrower_band():
    freq = curves()
    assert osc.overlaps(freq) == pytest.approx(np.full(7, (0.15 - STEP) / 0.15 * 100))


def test_overlap_takes_the_narrower_band_in_both_orders():
    lower_wide = curves()
    lower_wide[0] = 4.50 + 2 * KVCO * (VOLTAGES - VOLTAGES[0])
    assert osc.overlaps(lower_wide)[0] == pytest.approx((4.80 - 4.58) / 0.15 * 100)
    upper_wide = curves()
    upper_wide[1] = 4.58 + 2 * KVCO * (VOLTAGES - VOLTAGES[0])
    assert osc.overlaps(upper_wide)[0] == pytest.approx((4.65 - 4.58) / 0.15 * 100)


def test_order_fails_on_a_swapped_band():
    freq = curves()
    assert osc.ordered(freq)
    freq[[3, 4]] = freq[[4, 3]]
    assert not osc.ordered(freq)


def test_lock_bands_reach_into_the_target():
    assert osc.lock_bands(curves()) == [1, 2, 3, 4, 5]


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def test_point_frequencies_and_swings():
    freqs = [4.60, 4.62, 4.65, 4.67, 4.70, 4.72, 4.75]
    time, wave = point_waves(freqs)
    freq, tank, out = osc.point_figures(time, wave)
    assert freq == pytest.approx(freqs, rel=2e-4)
    assert tank == pytest.approx(np.full(7, 1000.0), rel=1e-3)
    assert out == pytest.approx(np.full(7, 700.0), rel=1e-3)


def test_dead_point_fails():
    time, wave = point_waves([4.7] * 7)
    late = time > osc.point_ends()[2]
    for name in wave:
        wave[name][late] = 1e-3
    with pytest.raises(osc.OscError, match="did not run"):
        osc.point_figures(time, wave)


def test_short_record_fails():
    time, wave = point_waves([4.7] * 7)
    keep = time < osc.point_ends()[3]
    with pytest.raises(osc.OscError, match="samples"):
        osc.point_figures(time[keep], {name: value[keep] for name, value in wave.items()})


def test_start_swing_of_a_running_and_a_dead_copy():
    time = np.arange(0, osc.START_NS * 1e-9, 1e-12)
    carrier = np.sin(2 * np.pi * 4.8e9 * time)
    running = {"stp": 0.2 * carrier, "stn": -0.2 * carrier}
    dead = {"stp": 0.005 * carrier, "stn": -0.005 * carrier}
    assert osc.start_swing(time, running) == pytest.approx(800.0, rel=1e-3)
    assert osc.start_swing(time, dead) == pytest.approx(20.0, rel=1e-3)


def test_start_swing_needs_the_whole_window():
    time = np.arange(0, 0.5 * osc.START_NS * 1e-9, 1e-12)
    wave = {"stp": np.zeros_like(time), "stn": np.zeros_like(time)}
    with pytest.raises(osc.OscError, match="samples"):
        osc.start_swing(time, wave)


def test_curves_round_trip(tmp_path):
    freq = curves()
    path = tmp_path / "tuning.csv"
    osc.write_curves(path, freq)
    voltages, read = search.read_tuning_csv(path)
    assert voltages == pytest.approx(VOLTAGES)
    assert read == pytest.approx(freq * 1e9)


# ----------------------------------------------------------------------------
# Points of the sign-off run
# ----------------------------------------------------------------------------

def test_far_point_is_held_longer():
    assert osc.point_ends(osc.ENDS) * 1e9 == pytest.approx([20.0, 32.0])
    assert osc.point_ends([0.3, 0.4, 0.8]) * 1e9 == pytest.approx([20.0, 25.0, 37.0])
    assert osc.point_ends(osc.ENDS, osc.ENDS_HOLDS) * 1e9 == pytest.approx([20.0, 30.0])


def test_window_ends_read_from_their_points():
    ends = osc.point_ends(osc.ENDS)
    step = 1e-12
    time = np.arange(0, ends[-1] + step / 2, step)
    freq = np.where(time <= ends[0], 4.60e9, 4.76e9)
    phase = 2 * np.pi * np.cumsum(freq) * step
    wave = {"tp": 0.25 * np.sin(phase), "tn": -0.25 * np.sin(phase),
            "outp": 0.2 * np.sin(phase), "outn": -0.2 * np.sin(phase)}
    found, tank, out = osc.point_figures(time, wave, osc.ENDS)
    assert found == pytest.approx([4.60, 4.76], rel=2e-4)
    assert out == pytest.approx([800.0, 800.0], rel=1e-3)


def test_entry_voltage_on_the_line_between_the_ends():
    assert osc.entry_voltage((4.60, 4.76)) == pytest.approx(0.25 + 0.6 * 0.10 / 0.16, abs=1e-4)
    assert osc.entry_voltage((4.72, 4.88)) is None
    assert osc.entry_voltage((4.50, 4.66)) is None


def test_lock_guess_follows_the_rails_from_band_four():
    freq = curves()[:, [0, -1]]
    path, voltage = osc.lock_guess(freq)
    assert path == [4, 3]
    low, high = freq[3]
    assert voltage == pytest.approx(0.25 + 0.6 * (osc.LOCK_GHZ - low) / (high - low))
    path, voltage = osc.lock_guess(freq + 1.0)
    assert voltage is None and path == [4, 3, 2, 1, 0]


def test_lock_points_stay_inside_the_window():
    assert osc.lock_points(0.55) == pytest.approx([0.50, 0.60])
    assert osc.lock_points(0.26) == pytest.approx([0.30, 0.40])
    assert osc.lock_points(0.84) == pytest.approx([0.70, 0.80])


def test_least_swing_inside_the_target_only():
    freq = [np.array([4.65, 4.75]), np.array([4.71, 4.95])]
    swing = [np.array([500.0, 720.0]), np.array([700.0, 650.0])]
    assert osc.least_swing(freq, swing) == pytest.approx(700.0)
    assert osc.least_swing([np.array([4.5, 4.6])], [np.array([1.0, 2.0])]) is None


def test_exit_voltage_on_the_line_between_the_ends():
    assert osc.exit_voltage((4.80, 4.96)) == pytest.approx(0.25 + 0.6 * 0.10 / 0.16, abs=1e-4)
    assert osc.exit_voltage((4.72, 4.88)) is None


def test_monotonic_swing_in_either_direction():
    assert osc.monotonic([0.25, 0.85, 0.5], [600, 700, 650])
    assert osc.monotonic([0.25, 0.85, 0.5], [700, 600, 650])
    assert not osc.monotonic([0.25, 0.85, 0.5], [600, 610, 700])
    assert not osc.monotonic([0.85, 0.25, 0.5], [600, 610, 580])


def test_swing_candidates_only_where_the_swing_could_be_least():
    freq = np.array([[4.60, 4.76], [4.66, 4.82], [4.75, 4.91], [4.85, 5.01]])
    out = np.array([[600.0, 610.0], [640.0, 650.0], [700.0, 705.0], [611.0, 612.0]])
    found = osc.swing_candidates(freq, out)
    assert set(found) == {0, 3}
    assert found[0] == {osc.entry_voltage(freq[0])}
    assert found[3] == {osc.exit_voltage(freq[3])}


def test_swing_candidates_with_no_end_inside_the_target():
    freq = np.array([[4.60, 4.95]])
    found = osc.swing_candidates(freq, np.array([[700.0, 720.0]]))
    assert found[0] == {osc.entry_voltage(freq[0]), osc.exit_voltage(freq[0])}


def test_start_copy_keeps_its_own_vco_current_with_sinks():
    sinks = {"ivcob": 20e-6, "idiv1": 21e-6, "ibuf": 22e-6}
    deck = osc.start_deck(0, sinks)
    assert "Isvco sivco 0 16.0u" in deck and "Isivcob" not in deck
    assert "Isidiv1 sidiv1 0 2.100000e-05" in deck


def test_sinks_replace_the_bias_cell():
    sinks = {"ivcob": 20e-6, "idiv1": 21e-6, "ibuf": 22e-6}
    lines = osc.loaded_oscillator("", "ivcob", "vctrl", sinks)
    assert not any(line.startswith("Xbias") for line in lines)
    assert "Iidiv1 idiv1 0 2.100000e-05" in lines
    deck = osc.sink_deck()
    assert "Xbias vdda 0 en icp ivcob_cell idiv1_cell idiv2 idiv3 ic2c ibuf_cell icmp bias" in deck
    assert "Vmibuf ibuf ibuf_cell 0" in deck


def test_missing_bias_current_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(osc.ngspice, "run", lambda text, run_dir, name: "sink_ivcob = 2e-05\n")
    with pytest.raises(osc.OscError, match="idiv1"):
        osc.bias_sinks(tmp_path)


def test_implausible_bias_current_fails(monkeypatch, tmp_path):
    log = "sink_ivcob = 2e-05\nsink_idiv1 = 2e-03\nsink_ibuf = 2e-05\n"
    monkeypatch.setattr(osc.ngspice, "run", lambda text, run_dir, name: log)
    with pytest.raises(osc.OscError, match="outside 1 to 100 uA"):
        osc.bias_sinks(tmp_path)
