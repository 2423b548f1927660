# ----------------------------------------------------------------------------
# test_time_domain.py  Time-domain loop against known answers
# ----------------------------------------------------------------------------
import dataclasses
import pathlib

import numpy as np
import pytest

from model import closed_loop, phase_domain, search, sequencer, time_domain
from model.phase_domain import Filter
from model.sequencer import Controller, Enables
from model.time_domain import LoopParameters, Plant

VOLTAGES        = np.linspace(0.25, 0.85, 7)
KVCO            = 250e6
BAND_STEP       = 80e6
ICP             = 150e-6
LSB             = 0.025 * ICP
RESET_PULSE     = 150e-12
LOAD            = 1.2e-12
FILTER          = Filter(r1=11e3, c1=40e-12, c2=0.6e-12, r2=5e3, c3=0.6e-12)
ALL_ON          = Enables(*[True] * 7)
CASES           = pathlib.Path(__file__).resolve().parent / "cases"


def curves(target_band=4, lock_voltage=0.55):
    bands = np.arange(search.BANDS)[:, None]
    return 4.8e9 + (bands - target_band) * BAND_STEP + KVCO * (VOLTAGES - lock_voltage)


def parameters(**changes):
    base = LoopParameters(VOLTAGES, curves(), ICP, LSB, RESET_PULSE, FILTER, LOAD)
    return dataclasses.replace(base, **changes)


def settled_error(params, cycles=3000, code=8):
    plant = Plant(params)
    time_domain.preset(plant, 4, 0.55, 100e-12)
    for _ in range(cycles):
        plant.period(4, code, ALL_ON)
    return float(np.mean(plant.errors[-100:]))


# ----------------------------------------------------------------------------
# Linear loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slow_mode", [False, True])
def test_phase_step_follows_linear_model(slow_mode):
    error = 300e-12
    loaded = FILTER.loaded(LOAD)
    offset = phase_domain.slow_mode_offset(loaded, ICP, KVCO, error) if slow_mode else 0.0
    plant = Plant(parameters())
    time_domain.preset(plant, 4, 0.55, error, offset)
    for _ in range(600):
        plant.period(4, 8, ALL_ON)

    samples = np.arange(0, 600, 4)
    expected = phase_domain.response(loaded, ICP, KVCO, error, offset, samples * time_domain.T_REF)
    # the charge reaches the oscillator a period late, which costs a few degrees
    assert np.max(np.abs(np.array(plant.errors)[samples] - expected)) < 0.10 * error


def test_doubled_pump_current_misses_linear_model():
    error = 300e-12
    plant = Plant(parameters(icp=2 * ICP, dac_lsb=2 * LSB))
    time_domain.preset(plant, 4, 0.55, error)
    for _ in range(600):
        plant.period(4, 8, ALL_ON)
    samples = np.arange(0, 600, 4)
    expected = phase_domain.response(FILTER.loaded(LOAD), ICP, KVCO, error, 0.0,
                                     samples * time_domain.T_REF)
    assert np.max(np.abs(np.array(plant.errors)[samples] - expected)) > 0.2 * error


# ----------------------------------------------------------------------------
# Static error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mismatch", [0.10, -0.10])
def test_mismatch_static_error(mismatch):
    # a strong UP is balanced by a longer DN (FB early), a weak one by a longer UP
    if mismatch > 0:
        expected = -mismatch * RESET_PULSE
    else:
        expected = (1 / (1 + mismatch) - 1) * RESET_PULSE
    assert settled_error(parameters(mismatch=mismatch)) == pytest.approx(expected, rel=0.02)


def test_dac_code_moves_static_error_by_one_lsb_each():
    errors = [settled_error(parameters(), code=code) for code in (8, 12)]
    assert errors[0] == pytest.approx(0.0, abs=0.05e-12)
    assert errors[1] == pytest.approx(-4 * LSB / ICP * RESET_PULSE, rel=0.02)


def test_leak_static_error():
    # a leak to VSS must be made up by UP, so FB comes late
    leak = 100e-9
    assert settled_error(parameters(leak=leak)) == pytest.approx(
        leak * time_domain.T_REF / ICP, rel=0.05)


# ----------------------------------------------------------------------------
# Search, lock and trim
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("target_band, lock_voltage", [(6, 0.55), (1, 0.40), (4, 0.70)])
def test_closed_loop_search_matches_search_rule(target_band, lock_voltage):
    frequencies = curves(target_band, lock_voltage)
    expected = search.band_search(VOLTAGES, frequencies)
    plant = Plant(parameters(frequencies=frequencies))
    controller = Controller()
    outputs = time_domain.Outputs(False, False, False, True, False)
    for _ in range(3000):
        controller.step(outputs)
        if controller.lock:
            break
        outputs = plant.clock(controller.band, controller.code, controller.enables)
    assert controller.lock
    assert tuple(controller.visited) == expected.visited
    assert plant.vctrl == pytest.approx(expected.lock_voltage, abs=0.01)


@pytest.mark.parametrize("mismatch, codes", [(-2.3 * 0.025, {10, 11}), (0.07, {5, 6})])
def test_trim_settles_next_to_its_zero(mismatch, codes):
    plant = Plant(parameters(mismatch=mismatch))
    controller = Controller()
    outputs = time_domain.Outputs(False, False, False, True, False)
    for _ in range(6000):
        controller.step(outputs)
        outputs = plant.clock(controller.band, controller.code, controller.enables)
    assert controller.lock and controller.settled and not controller.saturated
    assert controller.code in codes


def test_lock_and_trim_times_count_the_search():
    near, far = (closed_loop.lock_and_trim_times(parameters(frequencies=curves(band, 0.55)))
                 for band in (4, 7))
    # three more search steps of 128 cycles each
    assert far[0] - near[0] == pytest.approx(3 * 128 * time_domain.CLK75 * 1e6, abs=1.0)
    assert 1.0 < near[0] < 6.0
    assert 0 < near[1] < 20.0


def test_curves_on_demand_give_the_same_times():
    frequencies = curves(6, 0.55)
    asked = []

    def measure_band(band):
        asked.append(band)
        return frequencies[band]

    lazy = closed_loop.lock_and_trim_times(parameters(frequencies=measure_band))
    assert lazy == closed_loop.lock_and_trim_times(parameters(frequencies=frequencies))
    assert asked == [4, 5, 6]


def test_curve_on_demand_out_of_order_raises():
    frequencies = curves(6, 0.55)
    frequencies[5] = frequencies[4] - 1e6
    with pytest.raises(ValueError, match="not in order"):
        closed_loop.lock_and_trim_times(parameters(frequencies=lambda band: frequencies[band]))


def test_search_off_the_bands_raises():
    with pytest.raises(RuntimeError, match="search failed"):
        closed_loop.lock_and_trim_times(parameters(frequencies=curves(9, 0.55)))


def test_mismatch_beyond_the_dac_saturates():
    plant = Plant(parameters(mismatch=-0.30))
    controller = Controller()
    outputs = time_domain.Outputs(False, False, False, True, False)
    for _ in range(8000):
        controller.step(outputs)
        outputs = plant.clock(controller.band, controller.code, controller.enables)
    assert controller.saturated and controller.code == 8 and controller.lock


@pytest.mark.parametrize("vcp, share", [(0.55, 1.0), (1.0, 0.7), (1.1, 0.2), (1.3, 0.0)])
def test_up_current_falls_without_headroom(vcp, share):
    plant = Plant(parameters(supply=1.14, up_headroom=0.2))
    plant.x[1] = vcp
    assert plant.up_current(8) == pytest.approx(share * ICP, rel=1e-9, abs=1e-12)
    assert plant.up_current(10) == pytest.approx(share * (ICP + 2 * LSB), rel=1e-9, abs=1e-12)


@pytest.mark.parametrize("change, band", [(-0.01, 5), (0.01, 3)], ids=["warming", "cooling"])
def test_drift_after_lock_steps_the_band(change, band):
    # locked 20 mV inside a trip, then the tank moves by 1 %
    lock_voltage = 0.83 if change < 0 else 0.27
    plant = Plant(parameters(frequencies=curves(4, lock_voltage), supply=1.14, up_headroom=0.2))
    controller = Controller()
    outputs = time_domain.Outputs(False, False, False, True, False)
    for cycle in range(12000):
        if cycle >= 4000:
            plant.frequency_scale = 1 + change * min(cycle - 4000, 3000) / 3000
        controller.step(outputs)
        if cycle == 3999:
            assert controller.band == 4 and controller.lock and controller.settled
        outputs = plant.clock(controller.band, controller.code, controller.enables)
    assert controller.band == band and controller.lock and not controller.saturated
    assert controller.lol_count == 1
    assert 0.25 < plant.vctrl < 0.85


def test_warming_without_reband_leaves_static_error(monkeypatch):
    # fast curves locked at 0.83 V with the re-band held off, then 1 % warmer
    monkeypatch.setattr(sequencer, "PERSIST_CYCLES", 10**9)
    voltages, frequencies = search.read_tuning_csv(CASES / "tuning_fast.csv")
    frequencies = frequencies - (np.interp(0.83, voltages, frequencies[4]) - 4.8e9)
    plant = Plant(parameters(voltages=voltages, frequencies=frequencies, supply=1.14,
                             up_headroom=0.2, mismatch=-4 * LSB / ICP))
    controller = Controller()
    outputs = time_domain.Outputs(False, False, False, True, False)
    for cycle in range(10000):
        if cycle >= 4000:
            plant.frequency_scale = 1 - 0.01 * min(cycle - 4000, 3000) / 3000
        controller.step(outputs)
        outputs = plant.clock(controller.band, controller.code, controller.enables)
    error = np.mean([e for e in plant.errors[-200:] if e is not None])
    assert controller.band == 4 and controller.settled and not controller.saturated
    assert plant.vctrl > 1.0 and error > 50e-12


# ----------------------------------------------------------------------------
# Reference loss and slips
# ----------------------------------------------------------------------------

def test_stopped_reference_drops_refok_and_vctrl():
    plant = Plant(parameters())
    time_domain.preset(plant, 4, 0.55, 50e-12)
    for _ in range(200):
        plant.period(4, 8, ALL_ON)
    assert plant.refok
    plant.period(4, 8, ALL_ON, reference=False)
    plant.period(4, 8, ALL_ON, reference=False)
    assert plant.refok
    plant.period(4, 8, ALL_ON, reference=False)
    assert not plant.refok
    for _ in range(150):
        plant.period(4, 8, ALL_ON, reference=False)
    assert plant.vctrl < 0.1


def test_frequency_offset_slips_cycles():
    # 2 % fast with the pump off: FB gains one edge every 50 REF periods
    plant = Plant(parameters())
    time_domain.preset(plant, 4, 0.55 + 0.02 * 4.8e9 / KVCO, 1e-9)
    pump_off = Enables(bias=True, vco=True, div=True, pfd=True, cmp=True)
    for _ in range(200):
        plant.period(4, 8, pump_off)
    assert plant.fb_edges - plant.ref_edges == 4
    errors = [error for error in plant.errors if error is not None]
    # the PFD keeps the sign of the frequency error through each slip
    assert min(errors) > -time_domain.T_REF and min(errors) < -6e-9
    assert max(errors[10:]) < 0


@pytest.mark.parametrize("error, offset, inwin, arb", [
    (0.4e-9, 0.0, True, True), (0.6e-9, 0.0, False, True), (5e-12, 0.0, True, True),
    (5e-12, -8e-12, True, False), (-5e-12, 0.0, True, False), (-5e-12, 8e-12, True, True),
    (-0.6e-9, 0.0, False, False),
], ids=["inside_late", "outside_late", "late", "late_offset", "early", "early_offset",
        "outside_early"])
def test_window_and_arbiter_sign(error, offset, inwin, arb):
    # pump off, so the error holds; an early FB edge falls in the period before
    plant = Plant(parameters(arbiter_offset=offset))
    if error > 0:
        time_domain.preset(plant, 4, 0.55, error)
    else:
        time_domain.preset(plant, 4, 0.55, time_domain.T_REF + error)
        plant.dn, plant.dn_since = True, plant.time + error
    pump_off = Enables(bias=True, vco=True, div=True, pfd=True, cmp=True)
    outputs = plant.clock(4, 8, pump_off)
    assert plant.errors[-1] == pytest.approx(error, abs=1e-15)
    assert (outputs.inwin, outputs.arb) == (inwin, arb)
    assert not outputs.whi and not outputs.wlo and outputs.refok


@pytest.mark.parametrize("vctrl, whi, wlo", [(0.86, True, False), (0.84, False, False),
                                              (0.24, False, True), (0.26, False, False)])
def test_comparator_trips(vctrl, whi, wlo):
    plant = Plant(parameters())
    time_domain.preset(plant, 4, vctrl, 1e-9)
    outputs = plant.clock(4, 8, Enables(bias=True, cmp=True))
    assert (outputs.whi, outputs.wlo) == (whi, wlo)


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"frequencies": None}, "missing"),
    ({"frequencies": curves()[:7]}, "shape"),
    ({"icp": -1e-6}, "icp"),
    ({"reset_pulse": float("nan")}, "reset_pulse"),
    ({"load": -1e-12}, "load"),
    ({"filt": (1, 2, 3, 4, 5)}, "Filter"),
    ({"wlo_trip": 0.9}, "not below"),
], ids=["missing", "seven_bands", "icp", "reset_nan", "load", "filter", "trips"])
def test_bad_parameters_raise(changes, message):
    with pytest.raises(ValueError, match=message):
        Plant(parameters(**changes))
