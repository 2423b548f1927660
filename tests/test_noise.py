# ----------------------------------------------------------------------------
# test_noise.py  Phase noise and jitter against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import noise, phase_domain

FILTER = phase_domain.Filter(r1=11e3, c1=40e-12, c2=0.6e-12, r2=5e3, c3=1.6e-12)
ICP    = 150e-6
KVCO   = 250e6
FREQS  = np.geomspace(1e4, 1e8, 81)
PERIOD = 1 / 4.8e9


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def test_interpolate_is_log_log():
    known = np.array([1e3, 1e5])
    assert noise.interpolate_psd([1e4], known, [1e-10, 1e-14])[0] == pytest.approx(1e-12, rel=1e-9)


def test_interpolate_refuses_outside():
    with pytest.raises(ValueError, match="outside"):
        noise.interpolate_psd([1e6], [1e3, 1e5], [1.0, 1.0])
    with pytest.raises(ValueError):
        noise.interpolate_psd([1e4], [1e3, 1e5], [1.0, np.nan])


def test_reference_profile():
    levels = noise.reference_dbc([1e4, 1e5, 1e6, 4e7, math.sqrt(1e4 * 1e5)])
    assert levels == pytest.approx([-135, -150, -155, -155, -142.5])
    with pytest.raises(ValueError):
        noise.reference_dbc([1e3])


# ----------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ----------------------------------------------------------------------------

def _kicked_edges(sensitivity, charge, gap=14, kicks=24, offset=0.3e-12):
    """Rising crossings of a clean oscillator whose phase steps at each kick."""
    edges, kick_times, phase = [], [], 0.0
    count = 0
    for index in range(kicks + 1):
        for _ in range(gap):
            edges.append(count * PERIOD - phase / (2 * math.pi) * PERIOD + offset)
            count += 1
        if index < kicks:
            where = (index + 0.5) / kicks
            kick_times.append(edges[-1] + where * PERIOD)
            phase += sensitivity(2 * math.pi * where) * charge
    return np.array(edges), np.array(kick_times)


def test_isf_recovers_known_function():
    def shape(phase):
        return 2e11 * math.cos(phase) - 5e10

    edges, kicks = _kicked_edges(shape, 10e-15)
    phases, values = noise.isf_from_kicks(edges, kicks, 10e-15)
    assert phases == pytest.approx(2 * math.pi * (np.arange(24) + 0.5) / 24, abs=1e-6)
    assert values == pytest.approx([shape(p) for p in phases], rel=1e-6, abs=1e5)


def test_isf_sign_follows_earlier_edges():
    edges, kicks = _kicked_edges(lambda phase: 1e11, 10e-15)
    _, advanced = noise.isf_from_kicks(edges, kicks, 10e-15)
    _, opposite = noise.isf_from_kicks(edges, kicks, -10e-15)
    assert np.all(advanced > 0) and np.all(opposite < 0)


def test_isf_refuses_short_gaps():
    edges, kicks = _kicked_edges(lambda phase: 1e11, 10e-15, gap=8)
    with pytest.raises(ValueError, match="crossings"):
        noise.isf_from_kicks(edges, kicks, 10e-15)
    with pytest.raises(ValueError):
        noise.isf_from_kicks(edges, kicks, 0.0)


def test_periodic_interp_wraps():
    phases = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    values = np.cos(phases)
    assert noise.periodic_interp([2 * math.pi - 1e-9], phases, values)[0] == pytest.approx(1.0, abs=1e-6)


# ----------------------------------------------------------------------------
# Oscillator phase noise
# ----------------------------------------------------------------------------

POINTS = np.linspace(0, 2 * math.pi, 16, endpoint=False)


def test_oscillator_white_noise_uses_mean_square():
    # Gamma = g1 cos: S_phi = g1^2/2 * S0 / (2 pi f)^2 per node
    g1, level = 3e11, 1e-22
    sensitivity = g1 * np.cos(POINTS)
    psd = np.full((16, FREQS.size), level)
    result = noise.oscillator_phase(FREQS, sensitivity, psd, np.full(16, level), nodes=1)
    assert result == pytest.approx(g1**2 / 2 * level / (2 * math.pi * FREQS) ** 2, rel=1e-9)
    assert noise.oscillator_phase(FREQS, sensitivity, psd, np.full(16, level)) == \
        pytest.approx(2 * result, rel=1e-12)


def test_oscillator_flicker_needs_mean_sensitivity():
    # 1/f noise reaches the phase through the mean of Gamma only
    level, corner = 1e-22, 1e6
    flicker = np.tile(level * (1 + corner / FREQS), (16, 1))
    odd = noise.oscillator_phase(FREQS, 3e11 * np.cos(POINTS), flicker, np.full(16, level), nodes=1)
    biased = noise.oscillator_phase(FREQS, 3e11 * np.cos(POINTS) + 1e11, flicker,
                                    np.full(16, level), nodes=1)
    white = (3e11) ** 2 / 2 * level / (2 * math.pi * FREQS) ** 2
    assert odd == pytest.approx(white, rel=1e-9)
    expected = white + (1e11) ** 2 * level * (1 + corner / FREQS) / (2 * math.pi * FREQS) ** 2
    assert biased == pytest.approx(expected, rel=1e-9)


def test_oscillator_refuses_bad_shapes():
    with pytest.raises(ValueError):
        noise.oscillator_phase(FREQS, np.ones(16), np.ones((15, FREQS.size)), np.ones(16))
    with pytest.raises(ValueError):
        noise.oscillator_phase(FREQS, np.ones(16), -np.ones((16, FREQS.size)), np.ones(16))


# ----------------------------------------------------------------------------
# Sources at the output
# ----------------------------------------------------------------------------

def _sources(pump=1e-22, vctrl=1e-16, oscillator=None):
    oscillator = 1e-2 / FREQS**2 if oscillator is None else oscillator
    return noise.output_phase_noise(FREQS, FILTER, ICP, KVCO, 150e-12,
                                    np.full(FREQS.size, pump), np.full(FREQS.size, vctrl),
                                    oscillator)


def test_reference_passes_times_n_in_band():
    sources = _sources()
    low = 2 * 10 ** (-135 / 10) * phase_domain.RATIO ** 2
    assert sources["reference"][0] == pytest.approx(low, rel=0.01)
    assert sources["reference"][-1] < 1e-3 * sources["reference"][0]


def test_pump_in_band_follows_duty_and_gain():
    sources = _sources(pump=4e-22)
    expected = 4e-22 * 150e-12 * phase_domain.F_REF * (2 * math.pi / ICP) ** 2 * phase_domain.RATIO**2
    assert sources["pump"][0] == pytest.approx(expected, rel=0.01)
    doubled = _sources(pump=8e-22)
    assert doubled["pump"] == pytest.approx(2 * sources["pump"], rel=1e-9)


def test_oscillator_rejected_in_band_and_passed_out_of_band():
    sources = _sources()
    free = 1e-2 / FREQS**2
    assert sources["oscillator"][0] < 1e-3 * free[0]
    assert sources["oscillator"][-1] == pytest.approx(free[-1], rel=0.05)


def test_filter_noise_out_of_band_is_kvco_over_f():
    sources = _sources(vctrl=1e-16)
    assert sources["filter"][-1] == pytest.approx(1e-16 * (KVCO / FREQS[-1]) ** 2, rel=0.05)


def test_output_refuses_bad_inputs():
    with pytest.raises(ValueError):
        noise.output_phase_noise(FREQS, FILTER, ICP, KVCO, 0.0, np.ones(FREQS.size),
                                 np.ones(FREQS.size), np.ones(FREQS.size))
    with pytest.raises(ValueError):
        noise.output_phase_noise(FREQS, FILTER, ICP, KVCO, 150e-12, np.ones(FREQS.size - 1),
                                 np.ones(FREQS.size), np.ones(FREQS.size))


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------

def test_jitter_of_flat_spectrum():
    level = 1e-14
    expected = math.sqrt(level * (40e6 - 1e4)) / (2 * math.pi * 4.8e9)
    assert noise.jitter(FREQS, np.full(FREQS.size, level), 4.8e9) == pytest.approx(expected, rel=1e-6)


def test_jitter_of_one_over_f_squared():
    # S = a / f^2 integrates to a (1/f1 - 1/f2)
    level = 1e-2
    expected = math.sqrt(level * (1 / 1e4 - 1 / 40e6)) / (2 * math.pi * 4.8e9)
    assert noise.jitter(FREQS, level / FREQS**2, 4.8e9) == pytest.approx(expected, rel=1e-4)


def test_jitter_refuses_short_spectrum():
    with pytest.raises(ValueError, match="span"):
        noise.jitter(FREQS[FREQS < 1e7], np.ones(np.sum(FREQS < 1e7)), 4.8e9)


# ----------------------------------------------------------------------------
# .noise output and kicked twins
# ----------------------------------------------------------------------------

def _write(path, rows):
    path.write_text("".join(f" {row}\n" for row in rows))
    return path


def test_read_spectrum(tmp_path):
    rows = [f"{f:.6e} {1e-11 * (1 + k):.6e}" for k, f in enumerate(np.geomspace(1e3, 1e8, 9))]
    freqs, density = noise.read_spectrum(_write(tmp_path / "good.dat", rows))
    assert freqs[0] == pytest.approx(1e3) and density[-1] == pytest.approx(9e-11)


@pytest.mark.parametrize("rows, message", [
    (["1e3 1e-11", "1e4 nan?"] + [f"{1e5 * k} 1e-11" for k in range(1, 9)], "not a numeric"),
    ([f"{1e3 * k} 1e-11 0" for k in range(1, 10)], "columns"),
    (["1e3 1e-11", "1e4 1e-11"], "noise points"),
    ([f"{1e3 * (10 - k)} 1e-11" for k in range(9)], "rising"),
    ([f"{1e3 * (1 + k)} -1e-11" for k in range(9)], "negative"),
], ids=["text", "columns", "short", "falling", "negative"])
def test_read_spectrum_refuses_garbled(tmp_path, rows, message):
    with pytest.raises(ValueError, match=message):
        noise.read_spectrum(_write(tmp_path / "bad.dat", rows))


def test_read_spectrum_refuses_missing(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        noise.read_spectrum(tmp_path / "none.dat")


def test_twin_removes_common_drift():
    # both copies slow down together; the kicked one jumps 1 ps early at edge 10
    count = np.arange(40)
    reference = 1e-9 + count * PERIOD * (1 + 1e-4 * count)
    kicked = reference - np.where(count >= 10, 1e-12, 0.0)
    found = noise.drift_free_crossings(kicked, reference)
    steps = np.diff(found)
    assert steps[9] == pytest.approx(steps[0] - 1e-12, abs=1e-16)
    assert np.delete(steps, 9) == pytest.approx(np.full(38, steps[0]), abs=1e-16)


def test_twin_refuses_copies_apart():
    reference = np.arange(20) * PERIOD
    with pytest.raises(ValueError, match="drift apart"):
        noise.drift_free_crossings(reference + 0.3 * PERIOD, reference)
    with pytest.raises(ValueError, match="run together"):
        noise.drift_free_crossings(reference[:15], reference)


def test_oscillator_measured_dc_gain_replaces_mean():
    # zero-mean ISF, so only the measured gain carries the flicker to the phase
    phases = 2 * math.pi * np.arange(16) / 16
    sensitivity = 1e12 * np.cos(phases)
    psd = np.full((16, FREQS.size), 1e-22)
    found = noise.oscillator_phase(FREQS, sensitivity, psd, np.zeros(16), nodes=1, dc_gain=2e11)
    assert found == pytest.approx(4e22 * 1e-22 / (2 * math.pi * FREQS) ** 2, rel=1e-9)
    without = noise.oscillator_phase(FREQS, sensitivity, psd, np.zeros(16), nodes=1)
    assert np.max(without) < 1e-12 * np.max(found)
    with pytest.raises(ValueError, match="DC gain"):
        noise.oscillator_phase(FREQS, sensitivity, psd, np.zeros(16), dc_gain=math.nan)


def test_oscillator_dc_gain_keeps_modulated_part():
    # sqrt(S) = s0 (1 + cos), ISF = A cos + mean: near DC the phase sees s0 (A/2 + gain)
    phases = 2 * math.pi * np.arange(64) / 64
    amplitude, gain, s0 = 1e12, 2e11, 1e-11
    psd = np.tile((s0 * (1 + np.cos(phases))) ** 2, (FREQS.size, 1)).T
    found = noise.oscillator_phase(FREQS, amplitude * np.cos(phases) + 5e11, psd,
                                   np.zeros(64), nodes=1, dc_gain=gain)
    expected = (s0 * (amplitude / 2 + gain)) ** 2 / (2 * math.pi * FREQS) ** 2
    assert found == pytest.approx(expected, rel=1e-9)
