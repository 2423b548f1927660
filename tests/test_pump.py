# ----------------------------------------------------------------------------
# test_pump.py  Pump and DAC figures on currents with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from model import pump

VCP   = np.round(np.arange(0.25, 0.851, 0.05), 3)
UA    = 1e-6


def sweep(at_low, at_high, middle=150 * UA):
    """Current of `middle` at 0.55 V, falling or rising linearly to each end."""
    current = np.full(VCP.size, middle)
    below = VCP < 0.55
    current[below] = middle + (at_low - middle) * (0.55 - VCP[below]) / 0.30
    above = VCP > 0.55
    current[above] = middle + (at_high - middle) * (VCP[above] - 0.55) / 0.30
    return current


def codes(lsb=3.75 * UA, base=120 * UA, errors=None):
    currents = base + lsb * np.arange(16)
    if errors:
        for code, error in errors.items():
            currents[code] += error * lsb
    return currents


# ----------------------------------------------------------------------------
# Flatness and Icp
# ----------------------------------------------------------------------------

def test_current_at_reference_point():
    assert pump.current_at(VCP, sweep(140 * UA, 155 * UA)) == pytest.approx(150 * UA)


def test_deviation_picks_the_larger_end_in_both_orders():
    assert pump.deviation_pct(VCP, sweep(144 * UA, 153 * UA)) == pytest.approx(-4.0)
    assert pump.deviation_pct(VCP, sweep(153 * UA, 144 * UA)) == pytest.approx(-4.0)
    assert pump.deviation_pct(VCP, sweep(147 * UA, 156 * UA)) == pytest.approx(4.0)


def test_deviation_ignores_points_outside_the_window():
    vcp = np.concatenate(([0.2], VCP, [0.9]))
    current = np.concatenate(([100 * UA], sweep(147 * UA, 150 * UA), [50 * UA]))
    assert pump.deviation_pct(vcp, current) == pytest.approx(-2.0)


def test_mismatch_sign_and_scale():
    assert pump.mismatch_pct(153 * UA, 147 * UA) == pytest.approx(4.0)
    assert pump.mismatch_pct(147 * UA, 153 * UA) == pytest.approx(-4.0)


@pytest.mark.parametrize("vcp, current", [
    (VCP[1:], sweep(150 * UA, 150 * UA)[1:]),          # window not covered
    (VCP[VCP != 0.55], sweep(150 * UA, 150 * UA)[VCP != 0.55]),   # no reference point
    (VCP, sweep(150 * UA, 150 * UA)[:-1]),             # lengths differ
    (VCP[::-1], sweep(150 * UA, 150 * UA)),            # not increasing
    (VCP, -sweep(150 * UA, 150 * UA)),                 # wrong sign
    (VCP, np.where(VCP == 0.7, np.nan, 150 * UA)),     # garbled
    (None, sweep(150 * UA, 150 * UA)),                 # missing
])
def test_bad_sweeps_fail(vcp, current):
    with pytest.raises(ValueError):
        pump.deviation_pct(vcp, current)


def test_bad_mismatch_inputs_fail():
    with pytest.raises(ValueError):
        pump.mismatch_pct(150 * UA, 0.0)
    with pytest.raises(ValueError):
        pump.mismatch_pct(float("nan"), 150 * UA)


# ----------------------------------------------------------------------------
# Dummy buffer offset
# ----------------------------------------------------------------------------

def ramp(at_low, at_high):
    return at_low + (at_high - at_low) * (VCP - 0.25) / 0.60


def test_offset_picks_the_larger_end_in_both_orders():
    assert pump.buffer_offset(VCP, ramp(6e-3, -3e-3)) == pytest.approx(6e-3)
    assert pump.buffer_offset(VCP, ramp(-3e-3, 6e-3)) == pytest.approx(6e-3)
    assert pump.buffer_offset(VCP, ramp(-6e-3, 3e-3)) == pytest.approx(6e-3)


def test_offset_ignores_points_outside_the_window():
    vcp = np.concatenate(([0.2], VCP, [0.9]))
    offset = np.concatenate(([50e-3], ramp(2e-3, -1e-3), [-50e-3]))
    assert pump.buffer_offset(vcp, offset) == pytest.approx(2e-3)


@pytest.mark.parametrize("vcp, offset", [
    (VCP[:-1], ramp(1e-3, 1e-3)[:-1]),                 # window not covered
    (VCP, ramp(1e-3, 1e-3)[1:]),                       # lengths differ
    (VCP, np.where(VCP == 0.5, np.nan, 1e-3)),         # garbled
    (VCP, None),                                       # missing
])
def test_bad_offsets_fail(vcp, offset):
    with pytest.raises(ValueError):
        pump.buffer_offset(vcp, offset)


# ----------------------------------------------------------------------------
# DAC codes
# ----------------------------------------------------------------------------

def test_ideal_dac():
    currents = codes()
    assert pump.dac_lsb(currents) == pytest.approx(3.75 * UA)
    assert pump.dac_reversals(currents) == 0
    assert pump.dac_dnl_lsb(currents) == pytest.approx(0.0, abs=1e-9)
    low, high, lsb = pump.dac_range_pct(currents)
    assert low == pytest.approx(-20.0)
    assert high == pytest.approx(17.5)
    assert lsb == pytest.approx(2.5)


def test_dnl_picks_the_larger_step_error_in_both_orders():
    # code 8 high by 0.3 LSB: step 7 to 8 is +0.3, step 8 to 9 is -0.3; code 3 low by 0.1
    assert abs(pump.dac_dnl_lsb(codes(errors={8: 0.3, 3: -0.1}))) == pytest.approx(0.3, rel=0.02)
    assert abs(pump.dac_dnl_lsb(codes(errors={3: 0.3, 8: -0.1}))) == pytest.approx(0.3, rel=0.02)


def test_code_deviation_picks_the_larger_end_in_both_orders():
    middle = codes()
    low, high = middle * 1.01, middle * 0.98
    high[15] = middle[15] * 0.97
    assert pump.code_deviation_pct(low, middle, high) == pytest.approx(-3.0)
    assert pump.code_deviation_pct(high, middle, low) == pytest.approx(-3.0)
    assert pump.code_deviation_pct(middle * 1.02, middle, middle) == pytest.approx(2.0)


def test_bad_code_deviation_inputs_fail():
    with pytest.raises(ValueError):
        pump.code_deviation_pct(codes()[:15], codes(), codes())
    with pytest.raises(ValueError):
        pump.code_deviation_pct(codes(), -codes(), codes())
    with pytest.raises(ValueError):
        pump.code_deviation_pct(codes(), codes(), None)


def test_reversal_is_counted():
    # a midscale drop of 1.4 LSB makes code 8 fall below code 7
    currents = codes(errors={8: -1.4, 9: -1.4, 10: -1.4, 11: -1.4,
                             12: -1.4, 13: -1.4, 14: -1.4, 15: -1.4})
    assert pump.dac_reversals(currents) == 1
    assert pump.dac_dnl_lsb(currents) < -1
    flat = codes(errors={5: -1.0, 6: -1.0, 7: -1.0, 8: -1.0, 9: -1.0, 10: -1.0,
                         11: -1.0, 12: -1.0, 13: -1.0, 14: -1.0, 15: -1.0})
    assert pump.dac_reversals(flat) == 1


def test_bad_codes_fail():
    with pytest.raises(ValueError):
        pump.dac_steps(codes()[:15])
    with pytest.raises(ValueError):
        pump.dac_lsb(codes()[::-1])
    with pytest.raises(ValueError):
        pump.dac_reversals(None)
    garbled = codes()
    garbled[4] = np.inf
    with pytest.raises(ValueError):
        pump.dac_dnl_lsb(garbled)


# ----------------------------------------------------------------------------
# Filter resistance
# ----------------------------------------------------------------------------

def test_filter_resistance_of_known_drop():
    assert pump.filter_resistance(9.91e-3, 1e-6, 1e-6) == pytest.approx(9910.0)
    assert pump.filter_resistance(11.1e-3, 1e-6, 0.995e-6) == pytest.approx(11100.0)


@pytest.mark.parametrize("drop, drawn, returned", [
    (9.91e-3, 1e-6, 0.0),                  # current took another path
    (9.91e-3, 1e-6, 2e-6),                 # twice the current came back
    (-9.91e-3, 1e-6, 1e-6),                # drop of the wrong sign
    (9.91e-3, 0.0, 0.0),                   # nothing drawn
    (float("nan"), 1e-6, 1e-6),            # garbled
    (None, 1e-6, 1e-6),                    # missing
])
def test_filter_resistance_refuses_bad_readings(drop, drawn, returned):
    with pytest.raises(ValueError):
        pump.filter_resistance(drop, drawn, returned)
