# ----------------------------------------------------------------------------
# test_phase_domain.py  Loop model against known answers
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from model import phase_domain

FILTER  = phase_domain.Filter(r1=11e3, c1=40e-12, c2=0.6e-12, r2=5e3, c3=1.6e-12)
GUESS   = phase_domain.Filter(r1=8e3, c1=30e-12, c2=1e-12, r2=3e3, c3=1e-12)
ICP     = 150e-6
KVCO    = 250e6
FREQS   = np.logspace(4, 9, 51)


# ----------------------------------------------------------------------------
# Filter fit
# ----------------------------------------------------------------------------

def test_fit_recovers_filter():
    z11, z21 = phase_domain.impedances(FILTER, FREQS)
    fitted = phase_domain.fit_filter(FREQS, z11, z21, GUESS)
    assert fitted.values() == pytest.approx(FILTER.values(), rel=1e-3)


def test_fit_refuses_other_network():
    z11, _ = phase_domain.impedances(FILTER, FREQS)
    _, z21 = phase_domain.impedances(phase_domain.Filter(11e3, 40e-12, 0.6e-12, 50e3, 1.6e-12),
                                     FREQS * 3)
    with pytest.raises(ValueError, match="misses"):
        phase_domain.fit_filter(FREQS, z11, z21, GUESS)


@pytest.mark.parametrize("freqs, z11, z21", [
    (FREQS[:5], np.ones(5), np.ones(5)),
    (FREQS, np.ones(51), np.full(51, np.nan)),
    (FREQS, np.zeros(51), np.ones(51)),
    (FREQS, np.ones(50), np.ones(51)),
], ids=["short", "nan", "zero", "shape"])
def test_fit_bad_inputs(freqs, z11, z21):
    with pytest.raises(ValueError):
        phase_domain.fit_filter(freqs, z11, z21, GUESS)


def test_loaded_adds_to_c3():
    assert FILTER.loaded(0.5e-12).c3 == pytest.approx(2.1e-12)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

def test_margins_of_second_order_loop():
    # R1 and C1 alone, no sampling delay: closed form
    bare = phase_domain.Filter(r1=11e3, c1=40e-12, c2=1e-21, r2=1e-6, c3=1e-21)
    gain = ICP * KVCO / phase_domain.RATIO
    omega = math.sqrt((gain**2 * bare.r1**2
                       + math.sqrt(gain**4 * bare.r1**4 + 4 * gain**2 / bare.c1**2)) / 2)
    bandwidth, margin = phase_domain.margins(bare, ICP, KVCO, f_ref=1e15)
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(omega * bare.r1 * bare.c1)), abs=0.05)


def test_margins_fall_with_load_and_delay():
    _, bare = phase_domain.margins(FILTER, ICP, KVCO, f_ref=1e15)
    _, delayed = phase_domain.margins(FILTER, ICP, KVCO)
    _, loaded = phase_domain.margins(FILTER.loaded(1e-12), ICP, KVCO)
    assert delayed < bare
    assert loaded < delayed


def test_margins_bad_gain():
    with pytest.raises(ValueError):
        phase_domain.margins(FILTER, -ICP, KVCO)
    with pytest.raises(ValueError):
        phase_domain.margins(FILTER, ICP, math.nan)


# ----------------------------------------------------------------------------
# Slow mode
# ----------------------------------------------------------------------------

def test_positive_error_raises_vctrl():
    matrix = phase_domain.state_matrix(FILTER, ICP, KVCO)
    rate = matrix @ np.array([100e-12, 0.0, 0.0, 0.0])
    assert rate[2] > 0
    rate = matrix @ np.array([0.0, 0.0, 0.0, 0.01])
    assert rate[0] < 0


@pytest.mark.parametrize("error", [275e-12, -180e-12], ids=["ref_leads", "ref_lags"])
def test_offset_cancels_slow_tail(error):
    offset = phase_domain.slow_mode_offset(FILTER, ICP, KVCO, error)
    late = np.array([0.5e-6, 1.0e-6])
    bare = phase_domain.response(FILTER, ICP, KVCO, error, 0.0, late)
    cancelled = phase_domain.response(FILTER, ICP, KVCO, error, offset, late)
    assert math.copysign(1, offset) == math.copysign(1, error)
    assert np.all(np.abs(bare) > 1e-12)
    assert np.all(np.abs(cancelled) < 0.01 * np.abs(bare))


def test_offset_near_charge_estimate():
    # the charge that the correction leaves on C1 is about Icp f_ref e0 tau
    offset = phase_domain.slow_mode_offset(FILTER, ICP, KVCO, 275e-12)
    assert 5e-3 < offset < 30e-3


def test_offset_bad_error():
    with pytest.raises(ValueError):
        phase_domain.slow_mode_offset(FILTER, ICP, KVCO, math.inf)


# ----------------------------------------------------------------------------
# Closed-loop bandwidth
# ----------------------------------------------------------------------------

def test_closed_loop_bandwidth_of_second_order_loop():
    # R1 and C1 alone, no sampling delay: s^2 + 2 zeta wn s + wn^2
    bare = phase_domain.Filter(r1=11e3, c1=40e-12, c2=1e-21, r2=1e-6, c3=1e-21)
    gain = ICP * KVCO / phase_domain.RATIO
    natural = math.sqrt(gain / bare.c1)
    zeta = gain * bare.r1 / (2 * natural)
    term = 1 + 2 * zeta**2
    omega = natural * math.sqrt(term + math.sqrt(term**2 + 1))
    bandwidth = phase_domain.closed_loop_bandwidth(bare, ICP, KVCO, f_ref=1e15)
    assert bandwidth == pytest.approx(omega / (2 * math.pi), rel=1e-4)


def test_closed_loop_bandwidth_above_unity_gain():
    unity, _ = phase_domain.margins(FILTER, ICP, KVCO)
    closed = phase_domain.closed_loop_bandwidth(FILTER, ICP, KVCO)
    assert 1.2 * unity < closed < 2.5 * unity
    assert phase_domain.closed_loop_bandwidth(FILTER, 2 * ICP, KVCO) > 1.5 * closed


def test_closed_loop_bandwidth_bad_gain():
    with pytest.raises(ValueError):
        phase_domain.closed_loop_bandwidth(FILTER, 0.0, KVCO)


# ----------------------------------------------------------------------------
# Reference spur
# ----------------------------------------------------------------------------

def _pulse_cycle(pulses, points=20001):
    """One reference cycle of rectangular current pulses (start, width, amps)."""
    times = np.linspace(0, 1 / phase_domain.F_REF, points)
    current = np.zeros(points)
    for start, width, amps in pulses:
        current[(times >= start) & (times < start + width)] += amps
    return times, current


def _expected_dbc(amplitude):
    _, z21 = phase_domain.impedances(FILTER, [phase_domain.F_REF])
    return 20 * math.log10(KVCO * amplitude * abs(z21[0]) / (2 * phase_domain.F_REF))


def test_spur_of_single_pulse():
    # Fourier term of a pulse of I for w: (2 I / pi) sin(pi f w)
    amps, width = 10e-6, 100e-12
    times, current = _pulse_cycle([(0.0, width, amps)])
    amplitude = 2 * amps / math.pi * math.sin(math.pi * phase_domain.F_REF * width)
    assert phase_domain.spur_dbc(times, current, FILTER, KVCO) == pytest.approx(
        _expected_dbc(amplitude), abs=0.1)


def test_spur_doubles_with_current():
    times, current = _pulse_cycle([(1e-9, 150e-12, 5e-6)])
    single = phase_domain.spur_dbc(times, current, FILTER, KVCO)
    double = phase_domain.spur_dbc(times, 2 * current, FILTER, KVCO)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("first, second", [(1.10, 1.0), (1.0, 1.10)], ids=["up_strong", "dn_strong"])
def test_spur_of_mismatch_in_both_orders(first, second):
    # UP then DN of unequal size: the spur follows the difference, whatever its sign
    width = 150e-12
    times, current = _pulse_cycle([(1e-9, width, first * ICP), (1e-9, width, -second * ICP)])
    amplitude = 2 * abs(first - second) * ICP / math.pi * math.sin(math.pi * phase_domain.F_REF * width)
    assert phase_domain.spur_dbc(times, current, FILTER, KVCO) == pytest.approx(
        _expected_dbc(amplitude), abs=0.1)


def test_spur_refuses_other_span_and_silence():
    times, current = _pulse_cycle([(0.0, 100e-12, 1e-6)])
    with pytest.raises(ValueError, match="periods"):
        phase_domain.spur_dbc(times[: times.size // 2], current[: times.size // 2], FILTER, KVCO)
    with pytest.raises(ValueError):
        phase_domain.spur_dbc(times, np.zeros(times.size), FILTER, KVCO)
    with pytest.raises(ValueError):
        phase_domain.spur_dbc(times, np.full(times.size, np.nan), FILTER, KVCO)
