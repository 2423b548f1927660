# ----------------------------------------------------------------------------
# test_reversals.py  d_cosim time reversals in an ngspice log
# ----------------------------------------------------------------------------

import pytest

from benches import ngspice

SMALL = "Error: time reversal (1.747064e-06->1.7470639e-06) in Icarus Shim VPI!"
LARGE = "Error: time reversal (1.747064e-06->1.74705828e-06) in Icarus Shim VPI!"


def test_reversal_sizes():
    count, largest = ngspice.cosim_reversals("\n".join([SMALL, "other line", LARGE]))
    assert count == 2
    assert largest == pytest.approx(5.72e-12, rel=1e-3)


def test_small_reversal_passes(capsys):
    ngspice.check_reversals(SMALL + "\n")
    assert "cosim_reversals = 1" in capsys.readouterr().out


def test_large_reversal_fails():
    with pytest.raises(ngspice.SimulationError, match="5.720 ps"):
        ngspice.check_reversals(SMALL + "\n" + LARGE + "\n")


def test_no_reversal():
    assert ngspice.cosim_reversals("") == (0, 0.0)
