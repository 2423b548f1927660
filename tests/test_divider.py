# ----------------------------------------------------------------------------
# test_divider.py  FB edge count of the divider bench
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from benches import divider

VDD  = 1.2
F    = 4.8e9
STEP = 2e-12
TIME = np.arange(0, divider.SETTLE + 9 * divider.RATIO / F, STEP)
PHASE = F * TIME
TANK = 0.4 * np.sin(2 * math.pi * PHASE)


def feedback(ratio=divider.RATIO, offset=0.3):
    """FB high over the first half of every `ratio` tank cycles, its rise a
    fraction of a cycle after a tank rise."""
    return np.where(((PHASE - offset) % ratio) < ratio / 2, VDD, 0.0)


def test_exact_division_has_no_error():
    errors, ratio = divider.fb_count(TIME, TANK, feedback(), VDD)
    assert errors == 0
    assert ratio == pytest.approx(32.0)


@pytest.mark.parametrize("wrong", [31, 33], ids=["fast", "slow"])
def test_ratio_off_by_one_fails_every_period(wrong):
    errors, ratio = divider.fb_count(TIME, TANK, feedback(wrong), VDD)
    assert errors == divider.PERIODS
    assert ratio == pytest.approx(wrong)


@pytest.mark.parametrize("wrong, expected", [(16, 16.0), (64, 64.0)], ids=["half", "double"])
def test_ratio_halved_or_doubled(wrong, expected):
    errors, ratio = divider.fb_count(TIME, TANK, feedback(wrong), VDD)
    assert errors == divider.PERIODS
    assert ratio == pytest.approx(expected)


def test_missed_edge_counts_once():
    fb = feedback()
    third = (PHASE >= divider.SETTLE * F + 2 * 32) & (PHASE < divider.SETTLE * F + 4 * 32)
    first_rise = np.flatnonzero(third & (np.diff(fb, prepend=0) > 0))
    fb[first_rise[0]:first_rise[0] + int(16 / F / STEP) + 2] = 0.0
    errors, _ = divider.fb_count(TIME, TANK, fb, VDD)
    assert errors == 1


def test_extra_edge_counts_twice():
    fb = feedback()
    low = np.flatnonzero((fb == 0) & (TIME > divider.SETTLE + 20 / F))
    fb[low[0] + 500:low[0] + 600] = VDD
    errors, _ = divider.fb_count(TIME, TANK, fb, VDD)
    assert errors == 2


def test_short_run_counts_missing_periods():
    first = math.ceil((divider.SETTLE * F - 0.3) / 32) * 32 + 0.3
    keep = PHASE < first + 3.5 * 32
    errors, _ = divider.fb_count(TIME[keep], TANK[keep], feedback()[keep], VDD)
    assert errors == divider.PERIODS - 3


def test_dead_fb_raises():
    with pytest.raises(divider.DividerError):
        divider.fb_count(TIME, TANK, np.zeros(TIME.size), VDD)


def test_fb_only_before_settling_raises():
    fb = np.where(TIME < divider.SETTLE / 2, feedback(), 0.0)
    with pytest.raises(divider.DividerError):
        divider.fb_count(TIME, TANK, fb, VDD)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        divider.fb_count(TIME, np.full(TIME.size, math.nan), feedback(), VDD)
    with pytest.raises(ValueError):
        divider.fb_count(TIME, TANK[:10], feedback(), VDD)
    with pytest.raises(ValueError):
        divider.fb_count(TIME, TANK, feedback(), VDD, periods=0)


# ----------------------------------------------------------------------------
# Early stop and run check
# ----------------------------------------------------------------------------

def test_stop_lines_pause_once_a_period():
    lines = divider.stop_lines(1.14)
    tran = [line for line in lines if line.startswith("tran")]
    assert tran == [line for line in divider.solver.control_lines(divider.TSTOP)
                    if line.startswith("tran")]
    assert lines.index(f"stop when time > {divider.SETTLE:.4e}") < lines.index(tran[0])
    assert f"repeat {divider.PERIODS + 1}" in lines
    assert "  stop when v(fb) < 0.3420" in lines
    assert "  stop when v(fb) > 0.7980" in lines
    assert sum(line.strip() == "break" for line in lines) == 2


def test_deck_names_its_own_data_file():
    deck = divider.point_deck(7, 0.85, 1.14, "point_top.dat")
    assert "wrdata point_top.dat v(tp) v(tn) v(fb)" in deck
    assert "resume" in deck


def fake_ngspice(monkeypatch, output, code=0):
    def run(*args, **kwargs):
        return divider.subprocess.CompletedProcess(args, code, stdout=output, stderr="")
    monkeypatch.setattr(divider.subprocess, "run", run)


STOPPED = ("1 : condition met: stop  when time > 1.6e-08\n"
           "doAnalyses: Too many iterations without convergence\n\n"
           "tran simulation interrupted\n"
           "2 : condition met: stop  when v(fb) < 0.342\n"
           "doAnalyses: pause requested\n\n"
           "simulation interrupted\n")


def test_run_passes_the_report_of_each_stop(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, STOPPED)
    divider.run_deck("* deck\n", tmp_path, "top")
    assert (tmp_path / "top.log").read_text() == STOPPED


@pytest.mark.parametrize("line", ["Error: no such vector fb",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "doAnalyses: pause requested",
                                  "singular matrix:  check node tp"])
def test_run_fails_on_any_other_error(tmp_path, monkeypatch, line):
    fake_ngspice(monkeypatch, f"{STOPPED}{line}\n")
    with pytest.raises(divider.ngspice.SimulationError):
        divider.run_deck("* deck\n", tmp_path, "top")


def test_run_fails_on_exit_code(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "", code=1)
    with pytest.raises(divider.ngspice.SimulationError):
        divider.run_deck("* deck\n", tmp_path, "top")
