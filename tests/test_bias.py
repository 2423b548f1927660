# ----------------------------------------------------------------------------
# test_bias.py  Bias bench refuses a dead cell and missing figures
# ----------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import bias  # noqa: E402

RUNNING = {"i_out_min_ua": 17.41, "i_out_max_ua": 23.49, "start_ns": 128.3,
           "ramp_start_ns": 863.8, "idd_total_ua": 258.4, "vref_mv": 702.0,
           "ramp_out_ua": 17.41}


def test_running_cell_passes_its_figures():
    found = bias.checked(dict(RUNNING, extra=1.0))
    assert found == {name: RUNNING[name] for name in bias.FIGURES}


@pytest.mark.parametrize("name", ["i_out_min_ua", "ramp_out_ua"])
def test_dead_cell_prints_nothing(name):
    with pytest.raises(ValueError, match="did not start"):
        bias.checked(dict(RUNNING, **{name: 1.4e-3}))


@pytest.mark.parametrize("name", ["vref_mv", "ramp_out_ua", "start_ns"])
def test_missing_or_garbled_figure_fails(name):
    missing = {key: value for key, value in RUNNING.items() if key != name}
    with pytest.raises(ValueError, match=name):
        bias.checked(missing)
    with pytest.raises(ValueError, match=name):
        bias.checked(dict(RUNNING, **{name: float("nan")}))
