# ----------------------------------------------------------------------------
# test_lockwin_bench.py  REFOK figures of the lockwin bench
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from benches import lockwin

VDD  = 1.2
STEP = 5e-12
RAMP = 50e-12
T    = lockwin.T_REF
FIRST = 2e-9


def pulses(time, rises, width):
    """High from each rise (half-supply crossing) for `width`, with RAMP edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - rise - width) / RAMP + 0.5, 0, 1)
        wave = np.maximum(wave, up - down)
    return VDD * wave


def run(schedule, fb_shift=0.0, dip=None, up_peak=VDD):
    """Waves of a run whose REFI rises follow `schedule` after FB rises."""
    fb_rises = FIRST + T * np.arange(len(schedule) + 1)
    refi_rises = fb_rises[:-1] + np.asarray(schedule) + fb_shift
    time = np.arange(0, fb_rises[-1] + 1e-9, STEP)
    refok = np.full_like(time, VDD)
    if dip is not None:
        at, level = dip
        refok[np.argmin(np.abs(time - at))] = level
    wave = {"refi": pulses(time, refi_rises, T / 2), "fb": pulses(time, fb_rises, T / 2),
            "up": pulses(time, refi_rises, 150e-12) * up_peak / VDD, "refok": refok,
            "count": np.zeros_like(time)}
    return time, wave, refi_rises


def test_schedule_holds_each_lead():
    schedule = lockwin.lead_schedule()
    assert len(schedule) == lockwin.LEAD_IN + lockwin.HELD_CYCLES * len(lockwin.LEADS) + 1
    for lead in lockwin.LEADS:
        assert schedule.count(lead) >= 4
    assert schedule[:lockwin.LEAD_IN] == [lockwin.LEADS[0]] * lockwin.LEAD_IN


def test_placed_rises_subtract_the_ref_delay():
    rises = lockwin.placed_rises(5e-9, 200e-12, [150e-12, 300e-12])
    assert rises == pytest.approx([4.95e-9, 5e-9 + T + 100e-12])


def test_held_refok_gives_full_supply():
    schedule = lockwin.lead_schedule()
    time, wave, _ = run(schedule)
    found = lockwin.figures(time, wave, VDD, schedule)
    assert found["refok_min_pct"] == pytest.approx(100.0)
    assert found["lead_min_ps"] == pytest.approx(150, abs=0.1)
    assert found["lead_max_ps"] == pytest.approx(300, abs=0.1)
    assert found["up_peak_min_v"] == pytest.approx(VDD)


def test_dip_in_held_cycles_is_the_figure():
    schedule = lockwin.lead_schedule()
    _, _, rises = run(schedule)
    time, wave, _ = run(schedule, dip=(rises[10] + 1e-9, 0.3))
    found = lockwin.figures(time, wave, VDD, schedule)
    assert found["refok_min_pct"] == pytest.approx(25.0)
    assert found["refok_min_v"] == pytest.approx(0.3)


def test_dip_in_lead_in_is_not_judged():
    schedule = lockwin.lead_schedule()
    _, _, rises = run(schedule)
    time, wave, _ = run(schedule, dip=(rises[1], 0.0))
    assert lockwin.figures(time, wave, VDD, schedule)["refok_min_pct"] == pytest.approx(100.0)


def test_runt_up_peak_is_reported():
    schedule = lockwin.lead_schedule()
    time, wave, _ = run(schedule, up_peak=0.9)
    assert lockwin.figures(time, wave, VDD, schedule)["up_peak_min_v"] == pytest.approx(0.9)


def test_misplaced_lead_fails():
    schedule = lockwin.lead_schedule()
    time, wave, _ = run(schedule, fb_shift=3 * lockwin.LEAD_TOLERANCE)
    with pytest.raises(lockwin.BenchError, match="leads by"):
        lockwin.figures(time, wave, VDD, schedule)


def test_fb_lagging_fails():
    schedule = lockwin.lead_schedule()
    time, wave, _ = run([-lead for lead in schedule])
    with pytest.raises(lockwin.BenchError, match="leads by -150"):
        lockwin.figures(time, wave, VDD, schedule)


def test_missing_ref_edge_fails():
    schedule = lockwin.lead_schedule()
    time, wave, _ = run(schedule[:-2])
    with pytest.raises(lockwin.BenchError, match="REFI rises"):
        lockwin.figures(time, wave, VDD, schedule)


def test_flat_refi_fails():
    schedule = lockwin.lead_schedule()
    time, wave, _ = run(schedule)
    wave["refi"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        lockwin.figures(time, wave, VDD, schedule)


def test_top_level_lines_follow_pll_spice():
    lines = lockwin.top_level_lines()
    names = [line.split()[0] for line in lines]
    for instance in lockwin.INSTANCES:
        assert instance in names
    assert "xlock vdda 0 REFI FB UP DN INWIN REFOK lockwin" in lines
    assert "CWup UP 0 10f" in lines and "CWrefi REFI 0 10f" in lines
    assert not any(name in ("xvco", "xdiv1", "CWtp") for name in names)


def test_top_level_without_an_instance_fails(tmp_path):
    netlist = tmp_path / "pll.spice"
    netlist.write_text(".subckt pll VDD VSS\nxpfd VDD VSS EN REF FB UP UPB DN DNB pfd\n.ends\n")
    with pytest.raises(lockwin.BenchError, match="no instance"):
        lockwin.top_level_lines(("xpfd", "xlock"), netlist)
