# ----------------------------------------------------------------------------
# test_settle_zero.py  Settle zero-skew code from a few codes
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from benches import lock, settle
from model import measure

# zero-skew charge (fC) of codes 0 to 15 at tt, slow and fast
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CORNER_CHARGES = np.loadtxt(CASES / "zero_skew_charges.csv", delimiter=",").tolist()


def search(charges, start=settle.ZERO_CODES):
    """The bench's search on a known curve; returns the code and the codes run."""
    found, more, runs = {}, list(start), []
    while more:
        runs += more
        found.update({code: charges[code] * 1e-15 for code in more})
        code, more = lock.nearest_zero(found)
    return code, runs


@pytest.mark.parametrize("charges", CORNER_CHARGES)
def test_corners_match_the_full_walk(charges):
    code, runs = search(charges)
    assert code == measure.zero_skew_code(np.array(charges) * 1e-15)
    assert runs == list(settle.ZERO_CODES)


@pytest.mark.parametrize("shift", [-7.0, -3.0, -1.0, 1.0, 2.5, 4.0, 6.0])
def test_shifted_curves_match_the_full_walk(shift):
    charges = list(np.array(CORNER_CHARGES[0]) + shift * 0.8)
    code, runs = search(charges)
    assert code == measure.zero_skew_code(np.array(charges) * 1e-15)
    assert sorted(runs) == list(range(min(runs), max(runs) + 1))


def test_no_sign_change_fails():
    with pytest.raises(ValueError, match="does not change sign"):
        search([0.1 * code + 0.5 for code in range(16)])
    with pytest.raises(ValueError, match="does not change sign"):
        search([0.1 * code - 5.0 for code in range(16)])


def test_missing_codes_run_as_one_adjacent_deck(monkeypatch):
    decks = []

    def charges_at_codes(run_dir, vctrl, filt, codes):
        decks.append(list(codes))
        return {code: float(code) for code in codes}

    monkeypatch.setattr(settle.lock, "charges_at_codes", charges_at_codes)
    known = {6: -1.0, 7: 0.0, 8: 1.0}
    found = settle.zero_charges_of(None, 0.5, None, (2, 4), known)
    assert decks == [[2, 3, 4]]
    assert found[7] == 0.0 and found[2] == 2.0
    settle.zero_charges_of(None, 0.5, None, (6, 8), found)
    assert decks == [[2, 3, 4]]
