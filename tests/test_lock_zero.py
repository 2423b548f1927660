# ----------------------------------------------------------------------------
# test_lock_zero.py  Lock zero-skew code from the codes about its rest
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from benches import lock
from model import measure

# zero-skew charge (fC) of codes 0 to 15 at tt, slow and fast
CASES = pathlib.Path(__file__).resolve().parent / "cases"
CORNER_CHARGES = np.loadtxt(CASES / "zero_skew_charges.csv", delimiter=",").tolist()


def search(monkeypatch, charges):
    """The bench's search on a known curve; returns the code and its decks."""
    decks = []

    def charges_at_codes(run_dir, vctrl, filt, codes, setting=None):
        decks.append(list(codes))
        return {code: charges[code] * 1e-15 for code in codes}

    monkeypatch.setattr(lock, "charges_at_codes", charges_at_codes)
    return lock.zero_code_near(None, 0.42, None), decks


@pytest.mark.parametrize("charges", CORNER_CHARGES)
def test_corners_match_the_full_walk(monkeypatch, charges):
    code, decks = search(monkeypatch, charges)
    assert code == measure.zero_skew_code(np.array(charges) * 1e-15)
    assert decks[0] == list(lock.ZERO_CODES)


def test_tt_needs_one_deck(monkeypatch):
    _, decks = search(monkeypatch, CORNER_CHARGES[0])
    assert decks == [list(lock.ZERO_CODES)]


@pytest.mark.parametrize("shift", [-7.0, -3.0, -1.0, 1.0, 2.5, 4.0, 6.0])
def test_shifted_curves_match_the_full_walk(monkeypatch, shift):
    charges = list(np.array(CORNER_CHARGES[0]) + shift * 0.8)
    code, decks = search(monkeypatch, charges)
    assert code == measure.zero_skew_code(np.array(charges) * 1e-15)
    codes = sorted(code for deck in decks for code in deck)
    assert codes == list(range(codes[0], codes[-1] + 1))


def test_no_sign_change_fails(monkeypatch):
    with pytest.raises(ValueError, match="does not change sign"):
        search(monkeypatch, [0.1 * code + 0.5 for code in range(16)])
    with pytest.raises(ValueError, match="does not change sign"):
        search(monkeypatch, [0.1 * code - 5.0 for code in range(16)])


def test_falling_charge_fails():
    with pytest.raises(ValueError, match="does not rise"):
        lock.nearest_zero({7: -0.5, 8: -0.7, 9: 0.2})


def test_gap_in_codes_fails():
    with pytest.raises(ValueError, match="not adjacent"):
        lock.nearest_zero({7: -0.5, 9: 0.2})
