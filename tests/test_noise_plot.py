# ----------------------------------------------------------------------------
# test_noise_plot.py  Phase-noise table reader of the plot tool
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "tools" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

HEADER = ",".join(plots.COLUMNS)


def _table(tmp_path, header, rows):
    path = tmp_path / "phase_noise.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


def _rows(count=12):
    return [f"{1e4 * 2 ** k:g},-100,-140,-120,-130,-110,-90" for k in range(count)]


def test_reads_columns(tmp_path):
    table = plots.read_table(_table(tmp_path, HEADER, _rows()))
    assert table["offset_hz"][1] == 2e4 and table["free_oscillator_dbc"][0] == -90


@pytest.mark.parametrize("header, rows", [
    (HEADER.replace("pump_dbc,filter_dbc", "filter_dbc,pump_dbc"), _rows()),
    (HEADER, _rows(5)),
    (HEADER, _rows()[:-1] + ["1e8,-100,nan,-120,-130,-110,-90"]),
], ids=["swapped", "short", "nan"])
def test_refuses_garbled(tmp_path, header, rows):
    with pytest.raises(ValueError):
        plots.read_table(_table(tmp_path, header, rows))
