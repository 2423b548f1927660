# ----------------------------------------------------------------------------
# test_convergence_model.py  Model bench section of the convergence page
# ----------------------------------------------------------------------------
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import convergence  # noqa: E402

PAGE = """.. convergence.rst

==================
Solver convergence
==================

1. Bench setting
================

Setting text.

2. Zero-skew deck
=================

Zero text.

3. Result
=========

The bench setting has converged on the zero-skew deck.
"""


def record(corner, change=0.0):
    figures = {name: 1.0 for name, *_ in convergence.MODEL_ROWS}
    figures["wall_s"] = 800.0
    moved = dict(figures, wall_s=500.0)
    moved["jitter_ps"] += change
    return {"corner": corner, "runs": ["first run", "second run"], "figures": [figures, moved]}


def test_verdict_holds_within_bound_and_names_a_figure_over_it():
    assert convergence.model_verdict(record("tt", 0.01))[0]
    agree, sentence = convergence.model_verdict(record("fast", 0.05))
    assert not agree and "jitter_ps" in sentence and "fast" in sentence


def test_splice_keeps_other_sections_and_replaces_its_own():
    once = convergence.splice(PAGE, [record("tt")])
    again = convergence.splice(once, [record("tt"), record("fast", 0.05)])
    assert "2. Zero-skew deck" in again and "Zero text." in again
    assert again.count("Model bench\n") == 1
    assert "3. Model bench" in again and "4. Result" in again
    assert "converged on the zero-skew deck." in again
    assert again.count("within its bound at tt.") == 2
    assert "by more than the bound at fast" in again
