# ----------------------------------------------------------------------------
# test_pfd_arbiter.py  Arbiter offset bench and block deck settings
# ----------------------------------------------------------------------------
import pathlib
import re

import pytest

from benches import sarb, solver

BLOCKS = pathlib.Path(__file__).resolve().parent.parent / "benches" / "blocks"
SHARED_DECKS = ["bias", "lockwin", "pfd", "refdiv", "sarb", "sarb_offset", "trim_cosim", "wcomp"]


def test_offset_read_in_both_signs():
    assert sarb.offset_ps("offset_ps = 1.8750\nbracket_ok = 1\n") == pytest.approx(1.875)
    assert sarb.offset_ps("bracket_ok = 1\noffset_ps = -2.3438\n") == pytest.approx(-2.3438)


def test_failed_bracket_fails():
    with pytest.raises(ValueError, match="bracket"):
        sarb.offset_ps("offset_ps = 0.0469\nbracket_ok = 0\n")


def test_offset_on_bracket_edge_fails():
    with pytest.raises(ValueError, match="edge"):
        sarb.offset_ps("offset_ps = -11.953\nbracket_ok = 1\n".replace("-11.953", "-12.000"))


def test_missing_or_garbled_offset_fails():
    with pytest.raises(ValueError):
        sarb.offset_ps("bracket_ok = 1\n")
    with pytest.raises(ValueError):
        sarb.offset_ps("offset_ps = 1.2ps\nbracket_ok = 1\n")


def test_mismatch_header_swaps_the_lv_models():
    header = sarb.mismatch_header("slow", 5)
    assert "cornerMOSlv.lib mos_ss_mismatch\n" in header
    assert "cornerMOSlv.lib mos_ss\n" not in header
    assert ".option seed=5" in header


@pytest.mark.parametrize("name", SHARED_DECKS)
def test_block_deck_takes_the_shared_steps(name):
    text = (BLOCKS / f"{name}.sp").read_text()
    assert ".include solver.spice" in text
    assert ".option method" not in text
    trans = re.findall(r"^\s*tran\s+(.*)$", text, re.MULTILINE)
    for line in trans:
        words = line.split()
        for word in (words[0], words[3]):
            assert word.startswith("$&") and word[2:] in solver.BLOCK_STEPS, line


def test_solver_include_lists_every_step():
    text = solver.spice_lines()
    assert text.startswith(f".option method={solver.METHOD}\n")
    for name, step in solver.BLOCK_STEPS.items():
        value = float(re.search(rf"^\.csparam {name}=(\S+)$", text, re.MULTILINE).group(1))
        assert value == pytest.approx(step, rel=1e-4)
