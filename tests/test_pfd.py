# ----------------------------------------------------------------------------
# test_pfd.py  PFD bench measurement on synthetic edges
# ----------------------------------------------------------------------------
import math
import shutil

import pytest

from benches import pfd

VDD = 1.2
RAMP = 20e-12


def edge_source(name, times, first_level=0.0):
    """A PWL source whose half-supply crossings fall exactly on times."""
    points = [(0.0, first_level)]
    level = first_level
    for time in times:
        points.append((time - RAMP / 2, level))
        level = VDD - level
        points.append((time + RAMP / 2, level))
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"V{name} {name} 0 pwl({text})"


def synthetic_deck(ref, fb, up, dn, upb, dnb):
    lines = ["* synthetic PFD edges", f"VDDA vdda 0 {VDD}",
             edge_source("refi", [ref]), edge_source("fb", [fb]),
             edge_source("up", up), edge_source("dn", dn),
             edge_source("upb", upb, VDD), edge_source("dnb", dnb, VDD),
             ".control", "tran 1p 3n", *pfd.measure_lines(1, 0.5e-9), ".endc", ".end", ""]
    return "\n".join(lines)


def measured(tmp_path, **edges):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    text = pfd.ngspice.run(synthetic_deck(**edges), tmp_path, "edges")
    return pfd.checked_cycles(text, measured=(1,))[0]


def test_dn_later_on_both_edges(tmp_path):
    values = measured(tmp_path, ref=1.000e-9, fb=1.020e-9,
                      up=[1.150e-9, 1.400e-9], dn=[1.200e-9, 1.380e-9],
                      upb=[1.140e-9, 1.390e-9], dnb=[1.190e-9, 1.395e-9])
    assert values["reset_pulse_ps"] == pytest.approx(180, abs=0.5)
    assert values["ref_to_up_ps"] == pytest.approx(150, abs=0.5)
    assert values["fb_to_dn_ps"] == pytest.approx(180, abs=0.5)
    assert values["path_mismatch_ps"] == pytest.approx(-30, abs=0.5)
    assert values["upb_lead_ps"] == pytest.approx(10, abs=0.5)
    assert values["dnb_lead_ps"] == pytest.approx(-15, abs=0.5)
    assert values["pin_skew_ps"] == pytest.approx(20, abs=0.5)
    assert values["refi_edge_ps"] == pytest.approx(0.6 * RAMP * 1e12, abs=0.5)
    assert values["fb_edge_ps"] == pytest.approx(0.6 * RAMP * 1e12, abs=0.5)


def test_up_later_on_both_edges(tmp_path):
    values = measured(tmp_path, ref=1.030e-9, fb=1.000e-9,
                      up=[1.250e-9, 1.350e-9], dn=[1.180e-9, 1.420e-9],
                      upb=[1.240e-9, 1.362e-9], dnb=[1.170e-9, 1.400e-9])
    assert values["reset_pulse_ps"] == pytest.approx(100, abs=0.5)
    assert values["path_mismatch_ps"] == pytest.approx(220 - 180, abs=0.5)
    assert values["upb_lead_ps"] == pytest.approx(-12, abs=0.5)
    assert values["dnb_lead_ps"] == pytest.approx(20, abs=0.5)
    assert values["pin_skew_ps"] == pytest.approx(-30, abs=0.5)


def test_missing_edge_fails(tmp_path):
    with pytest.raises(pfd.ngspice.SimulationError):
        measured(tmp_path, ref=1.000e-9, fb=1.000e-9,
                 up=[1.150e-9], dn=[1.150e-9, 1.300e-9],
                 upb=[1.140e-9, 1.290e-9], dnb=[1.140e-9, 1.290e-9])


def cycle_text(*cycles):
    lines = []
    for cycle, values in cycles:
        lines.append(f"cycle {cycle}")
        lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines)


FULL = {"reset_pulse": 160.0, "path_mismatch": 1.5, "ref_to_up": 200.0,
        "fb_to_dn": 198.5, "upb_lead": 4.0, "dnb_lead": -2.0, "pin_skew": 0.3,
        "refi_edge": 80.0, "fb_edge": 84.0}


def test_cycles_keep_their_order():
    second = dict(FULL, reset_pulse=171.0)
    found = pfd.checked_cycles(cycle_text((2, FULL), (3, second)))
    assert [values["reset_pulse_ps"] for values in found] == [160.0, 171.0]


def test_missing_cycle_fails():
    with pytest.raises(ValueError, match="1 of 2 cycles"):
        pfd.checked_cycles(cycle_text((2, FULL)))


def test_missing_or_nan_figure_fails():
    partial = {key: value for key, value in FULL.items() if key != "dnb_lead"}
    with pytest.raises(ValueError, match="dnb_lead_ps"):
        pfd.checked_cycles(cycle_text((2, FULL), (3, partial)))
    with pytest.raises(ValueError, match="reset_pulse_ps"):
        pfd.checked_cycles(cycle_text((2, FULL), (3, dict(FULL, reset_pulse=math.nan))))


def test_garbled_figure_fails():
    with pytest.raises(ValueError):
        pfd.checked_cycles(cycle_text((2, FULL), (3, dict(FULL, reset_pulse="1.6e+02ps"))))
