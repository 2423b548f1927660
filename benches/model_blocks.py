# ----------------------------------------------------------------------------
# model_blocks.py  Blocks of the loop measured at one corner for the model
# ----------------------------------------------------------------------------
"""Blocks of the loop measured at one corner, as one record for the model.

measure_blocks() runs the decks of benches/model through the corner's
header and netlist, notes each block's figures in REPORT, and returns the
figures that the loop model takes as a BlockFigures record. model_bench.py
computes the loop figures from that record.
"""
import math
import pathlib
import re
import sys
from dataclasses import dataclass
from typing import Callable

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop       # noqa: E402
import ngspice    # noqa: E402
import pump_gain  # noqa: E402
import solver     # noqa: E402
from model import blocks, measure, noise, search  # noqa: E402
from model.phase_domain import Filter  # noqa: E402

DECKS = ROOT / "benches" / "model"

TUNING_VOLTAGES = (0.25, 0.45, 0.65, 0.85)
KVCO_SPAN       = 0.025
TUNE_OHM        = 100
TUNE_START      = 14e-9
TUNE_HOLD       = 5e-9
TUNE_WINDOW     = 1.5e-9
TUNE_RAMP       = 50e-12
LOCK_STEP_AT    = 15e-9
LOCK_STOP       = 30e-9

BIAS_NOMINAL    = 20e-6
BIAS_SPREAD     = 0.20
BIAS_SETTLE     = 0.05
BIAS_START      = 640e-9
BIAS_RISES      = (50e-9, 1100e-9)
BIAS_RAMP_END   = 1e-6

WINDOW_SPAN     = (0.20e-9, 0.80e-9)
WINDOW_STEPS    = 4
REFOK_FALL      = 25e-9
ARBITER_SKEW    = 10e-12
ARBITER_STEPS   = 5

KICKS           = 20
KICK_GAP        = 7         # oscillator cycles from one kick to the next
KICK_SKIP       = 3
KICK_FIT        = 4
KICK_CHARGE     = 10e-15
KICK_WIDTH      = 4e-12
KICK_START      = 4e-9
PUSH_CURRENT    = 40e-6
NOISE_POINTS    = 16

CELLS = ["bias", "refin", "pfd", "cp", "dac", "lpf", "vco", "coil", "cml_div2", "cml2cmos",
         "tspc_div4", "refdiv", "sarb", "lockwin", "wcomp", "outbuf"]


class BlockFailure(RuntimeError):
    pass


class Report:
    """Figures and notes, printed together once every block has passed."""

    def __init__(self):
        self.lines = []

    def figure(self, name, value, digits=3):
        if not math.isfinite(value):
            raise BlockFailure(f"{name} is {value!r}, not a number")
        self.lines.append(f"{name} = {value:.{digits}f}")

    def note(self, text):
        self.lines.append(text)


REPORT = Report()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(name, transient=None, **values):
    text = (DECKS / f"{name}.sp").read_text()
    values.setdefault("DRIVER", loop.FIXTURES / "driver.spice")
    values["OPTION"] = solver.option_line()
    if transient:
        values["TRAN"] = "\n".join(solver.control_lines(*transient))
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise BlockFailure(f"deck {name} has no value for {', '.join(sorted(set(left)))}")
    return text


def run_deck(run_dir, name, transient=None, **values):
    return ngspice.run(deck_text(name, transient, **values), run_dir, name)


def single_vector(run_dir, name):
    scale, (values,) = measure.read_wrdata(pathlib.Path(run_dir) / name, 1)
    return scale, values


def spectrum(run_dir, name):
    return noise.read_spectrum(pathlib.Path(run_dir) / name)


# ----------------------------------------------------------------------------
# Bias
# ----------------------------------------------------------------------------

def bias_block(run_dir):
    run_deck(run_dir, "bias", (1800e-9, solver.BIAS_STEP))
    time_axis, currents = measure.read_wrdata(pathlib.Path(run_dir) / "bias.dat", 16)
    stepped, ramped = currents[:8], currents[8:]

    # EN steps at full supply, then a supply ramp
    start, finals = blocks.worst_settle(time_axis, stepped, BIAS_RISES[0], (900e-9, 1000e-9),
                                        BIAS_SETTLE)
    restart, again = blocks.worst_settle(time_axis, stepped, BIAS_RISES[1], (1700e-9, 1800e-9),
                                         BIAS_SETTLE)
    ramp_start, ramp = blocks.worst_settle(time_axis, ramped, BIAS_RAMP_END, (1700e-9, 1800e-9),
                                           BIAS_SETTLE)
    finals = finals + again + ramp

    problems = []
    for label, value in (("after EN rose", start), ("after EN rose again", restart),
                         ("after the supply ramp", ramp_start)):
        if not value <= BIAS_START:
            problems.append(f"an output is not within 5 % of its final value "
                            f"{BIAS_START * 1e9:.0f} ns {label}")
    low, high = BIAS_NOMINAL * (1 - BIAS_SPREAD), BIAS_NOMINAL * (1 + BIAS_SPREAD)
    if not low <= min(finals) <= max(finals) <= high:
        problems.append(f"outputs {min(finals) * 1e6:.2f} to {max(finals) * 1e6:.2f} uA "
                        f"leave 20 uA +-20 %")
    if problems:
        raise BlockFailure("bias: " + "; ".join(problems))
    REPORT.figure("bias_start_ns", start * 1e9, 1)
    REPORT.figure("bias_restart_ns", restart * 1e9, 1)
    REPORT.figure("bias_ramp_start_ns", ramp_start * 1e9, 1)
    REPORT.figure("bias_min_ua", min(finals) * 1e6, 2)
    REPORT.figure("bias_max_ua", max(finals) * 1e6, 2)


# ----------------------------------------------------------------------------
# Window comparator, lock window, arbiter
# ----------------------------------------------------------------------------

def comparator_trips(run_dir):
    found = ngspice.figures(run_deck(run_dir, "wcomp", (16.5e-6, solver.RAMP_STEP)))
    names = ("whi_set_mv", "whi_clear_mv", "wlo_set_mv", "wlo_clear_mv")
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockFailure(f"wcomp: no trip found for {', '.join(missing)}")
    for name in names:
        REPORT.figure(name, found[name], 1)
    return found["wlo_set_mv"] * 1e-3, found["whi_set_mv"] * 1e-3


def lockwin_run(run_dir, skew=0.0, ref_stop=1.0, ref_period=loop.T_REF, stop=22e-9,
                step=solver.WINDOW_STEP):
    run_deck(run_dir, "lockwin", (stop, step), SKEW=f"{skew:.4e}", REFSTOP=f"{ref_stop:.4e}",
             REFPER=f"{ref_period:.5e}")
    return measure.read_wrdata(pathlib.Path(run_dir) / "lockwin.dat", 3)


def inwin_at(run_dir, skew, vdd):
    time_axis, (_, inwin, _) = lockwin_run(run_dir, skew=skew)
    return float(np.interp(20.8e-9, time_axis, inwin)) > vdd / 2


def window_edge(run_dir, sign, vdd, start=None):
    """Skew (s) at which INWIN falls, REF leading (sign +1) or lagging (-1),
    and the grid index below it.

    The search spans wider than the 0.35 to 0.65 ns budget, so a window off
    its budget is measured and judged by its rows, not refused here. A grid
    index as `start` walks from there instead of bisecting."""
    inner, outer = WINDOW_SPAN
    if not inwin_at(run_dir, sign * inner, vdd):
        raise BlockFailure(f"lockwin: INWIN is low at {sign * inner * 1e9:+.2f} ns")
    if inwin_at(run_dir, sign * outer, vdd):
        raise BlockFailure(f"lockwin: INWIN is high at {sign * outer * 1e9:+.2f} ns")
    return blocks.grid_edge(lambda skew: inwin_at(run_dir, sign * skew, vdd), inner, outer,
                            WINDOW_STEPS, start)


def lock_window(run_dir, vdd):
    # lag side walks from the lead's interval, next to which it usually lies
    lead, index = window_edge(run_dir, 1, vdd)
    lag, _ = window_edge(run_dir, -1, vdd, start=index)
    REPORT.figure("window_lead_ns", lead * 1e9)
    REPORT.figure("window_lag_ns", lag * 1e9)

    # REF stopped after its third edge
    time_axis, (ref, _, refok) = lockwin_run(run_dir, ref_stop=20e-9, stop=60e-9,
                                             step=solver.LOSS_STEP)
    last_ref = measure.edges(time_axis, ref, vdd / 2, "rise")[-1]
    if np.interp(last_ref, time_axis, refok) < vdd / 2:
        raise BlockFailure("lockwin: REFOK is low while REF runs")
    falls = measure.edges(time_axis, refok, vdd / 2, "fall") if np.min(refok) < vdd / 2 else []
    falls = [edge for edge in falls if edge > last_ref]
    if not falls:
        raise BlockFailure("lockwin: REFOK never fell after REF stopped")
    if falls[0] - last_ref > REFOK_FALL:
        raise BlockFailure(f"lockwin: REFOK fell {(falls[0] - last_ref) * 1e9:.1f} ns after "
                           f"the last REF edge, over {REFOK_FALL * 1e9:.0f} ns")
    REPORT.figure("refok_fall_ns", (falls[0] - last_ref) * 1e9, 2)

    # REF 10 % slow for 30 cycles
    time_axis, (_, _, refok) = lockwin_run(run_dir, ref_period=1.1 * loop.T_REF, stop=230e-9,
                                           step=solver.LOSS_STEP)
    held = (time_axis > 5e-9) & (time_axis < 225e-9)
    lowest = float(np.min(refok[held]))
    if lowest < vdd / 2:
        raise BlockFailure("lockwin: REFOK fell with REF 10 % slow")
    REPORT.figure("refok_slow_ref_min_v", lowest)
    return min(lead, lag)


def arbiter_decision(run_dir, skew):
    found = ngspice.figures(run_deck(run_dir, "sarb", (5.0137e-9, solver.ARBITER_STEP),
                                     SKEW=f"{skew:.4e}", PRESET="1m" if skew >= 0 else "-1m"))
    if "arb_level" not in found:
        raise BlockFailure("sarb: no decision printed")
    return found["arb_level"] > 0.5


def arbiter_offset(run_dir):
    """Skew (UP ahead of DN) at which ARB changes, on the bisection grid. The
    search walks from zero skew, because the offset usually lies within a
    grid step of zero."""
    low, high = -ARBITER_SKEW, ARBITER_SKEW
    if arbiter_decision(run_dir, low) or not arbiter_decision(run_dir, high):
        raise BlockFailure("sarb: the decision does not follow the first edge at 10 ps")
    offset, _ = blocks.grid_edge(lambda skew: not arbiter_decision(run_dir, skew), low, high,
                                 ARBITER_STEPS, start=2 ** (ARBITER_STEPS - 1))
    REPORT.figure("arbiter_offset_ps", offset * 1e12, 2)
    return offset


# ----------------------------------------------------------------------------
# Pump, DAC and PFD
# ----------------------------------------------------------------------------

def pump_block(run_dir, vctrl, report=True):
    run_deck(run_dir, "pump", VCTRL=f"{vctrl:.4f}")
    voltages, up = single_vector(run_dir, "pump_up.dat")
    _, down = single_vector(run_dir, "pump_dn.dat")
    _, codes = single_vector(run_dir, "pump_code.dat")
    freqs, density = spectrum(run_dir, "pump_noise.dat")
    if codes.size != 16 or voltages.size < 5:
        raise BlockFailure(f"pump: {codes.size} codes and {voltages.size} voltages read")

    icp = float(np.interp(vctrl, voltages, down))
    up8 = float(np.interp(vctrl, voltages, up))
    steps = np.diff(codes)
    lsb = (codes[-1] - codes[0]) / 15
    if not (icp > 0 and up8 > 0 and np.all(steps > 0)):
        raise BlockFailure("pump: a current is not positive or the DAC is not monotonic")
    if report:
        for index, voltage in enumerate(voltages):
            REPORT.figure(f"iup_ua_{voltage * 1e3:.0f}mv", up[index] * 1e6, 2)
            REPORT.figure(f"idn_ua_{voltage * 1e3:.0f}mv", down[index] * 1e6, 2)
        REPORT.figure("icp_ua", icp * 1e6, 2)
        REPORT.figure("iup_code8_ua", up8 * 1e6, 2)
        REPORT.figure("mismatch_pct", (up8 / icp - 1) * 100, 2)
        REPORT.figure("dac_lsb_ua", lsb * 1e6)
        REPORT.figure("dac_dnl_lsb", np.max(np.abs(steps / lsb - 1)))
        REPORT.figure("pump_noise_pa_rthz_1mhz", np.interp(1e6, freqs, density) * 1e12, 2)
    return {"icp": icp, "up": up8, "lsb": lsb, "mismatch": up8 / icp - 1,
            "up_curve": (voltages, up), "down_curve": (voltages, down),
            "noise": (freqs, density ** 2)}


def pump_cycle(run_dir, vctrl, vdd):
    """Reset pulse and the pump current of one cycle at zero skew, code 8."""
    run_deck(run_dir, "cycle", (20.2e-9, solver.CYCLE_STEP), VCTRL=f"{vctrl:.4f}")
    time_axis, (ref, up, down, current) = measure.read_wrdata(
        pathlib.Path(run_dir) / "cycle.dat", 4)
    ref_edges = measure.edges(time_axis, ref, vdd / 2, "rise")
    if ref_edges.size < 3:
        raise BlockFailure(f"cycle: {ref_edges.size} REF edges, at least 3 needed")
    edge = ref_edges[2]
    if edge - 1e-9 + loop.T_REF > time_axis[-1]:
        raise BlockFailure("cycle: the run ends inside the measured cycle")

    def first_after(values, direction):
        found = measure.edges(time_axis, values, vdd / 2, direction)
        found = found[(found > edge - 0.5e-9) & (found < edge + 2e-9)]
        if found.size == 0:
            raise BlockFailure(f"cycle: no {direction} of UP or DN near the REF edge")
        return found[0]

    up_rise, up_fall = first_after(up, "rise"), first_after(up, "fall")
    down_rise, down_fall = first_after(down, "rise"), first_after(down, "fall")
    reset_pulse = blocks.reset_pulse(up_rise, up_fall, down_rise, down_fall)
    if reset_pulse > 1e-9:
        raise BlockFailure(f"cycle: reset pulse of {reset_pulse * 1e12:.0f} ps")
    REPORT.figure("reset_pulse_ps", reset_pulse * 1e12, 1)

    start = edge - 1e-9
    grid = np.linspace(start, start + loop.T_REF, 6001)
    cycle = np.interp(grid, time_axis, current)
    charge = float(np.sum(0.5 * (cycle[1:] + cycle[:-1]) * np.diff(grid)))
    REPORT.figure("zero_skew_charge_fc", charge * 1e15)
    return reset_pulse, grid, cycle


def in_loop_gains(run_dir, vctrl, vdd, lsb, reset_pulse):
    """The pump's charge per unit skew near its zero at the lock voltage, in
    the top level's wiring (benches/pump_gain.py), at code 8 and at the code
    on which the trim rests."""
    try:
        loop.hold_bias(run_dir)
        placing = pump_gain.probe(run_dir, vctrl, 8, vdd)
        fallback, coarse_span, placing = pump_gain.fallback_gain(run_dir, vctrl, vdd, placing)
        trimmed, turn = pump_gain.settled_gain(run_dir, vctrl, vdd, placing, fallback,
                                               coarse_span, lsb, reset_pulse)
    except (loop.BenchError, pump_gain.BenchError) as err:
        raise BlockFailure(f"in-loop gain: {err}") from None
    REPORT.figure("gain_code8_ua", fallback.gain * 1e6, 1)
    REPORT.figure("zero_code8_ps", fallback.zero * 1e12, 2)
    REPORT.figure("arbiter_turn_ps", turn * 1e12, 2)
    REPORT.figure("trim_code", trimmed.code, 0)
    REPORT.figure("gain_trim_ua", trimmed.gain * 1e6, 1)
    REPORT.figure("zero_trim_ps", trimmed.zero * 1e12, 2)
    for found in (fallback, trimmed) if trimmed.code != 8 else (fallback,):
        REPORT.note(f"gain_code{found.code}_skews_ps: "
                    + " ".join(f"{skew * 1e12:.2f}" for skew in found.skews))
        REPORT.note(f"gain_code{found.code}_charge_fc: "
                    + " ".join(f"{q * 1e15:.3f}" for q in found.charges))
    return fallback, trimmed, turn


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def oscillator_cell(band):
    """The loaded oscillator of loop.tuning_deck as a cell driven at its tune
    pin, so that one deck can hold several copies."""
    text = loop.tuning_deck(band, 0.5, tune="0", source_ohm=TUNE_OHM)
    lines = [line for line in text.split("\n.control")[0].splitlines()[1:]
             if not line.lower().startswith((".include", ".option", ".ic", "vtune"))]
    return [f".subckt osc_band{band} tune kick push", *lines, "Vkick kick tp 0",
            "Vpush push ct 0", f".ends osc_band{band}"]


def oscillator_run(run_dir, name, band, sources, stop, extra=(), step=solver.TANK_STEP):
    """Copies of the loaded oscillator, copy k tuned by sources[k]. Returns
    the time and, for each copy, the tank voltage, the pin current and CT."""
    lines = [f"* {name}", ".include header.spice", ".include cells.spice",
             f".include {loop.FIXTURES / 'driver.spice'}", solver.option_line(),
             *oscillator_cell(band)]
    vectors = []
    for index, source in enumerate(sources):
        lines += [f"Vtune{index} tune{index} 0 {source}",
                  f"Xosc{index} tune{index} kick{index} push{index} osc_band{band}",
                  f".ic v(xosc{index}.tp)=0.75 v(xosc{index}.tn)=0.65"]
        vectors += [f"v(xosc{index}.tp)", f"v(xosc{index}.tn)", f"v(tune{index})",
                    f"v(xosc{index}.vctrl)", f"v(xosc{index}.ct)"]
    lines += [*extra, ".save " + " ".join(vectors), ".control", "set num_threads=1",
              *solver.control_lines(stop, step),
              f"wrdata {name}.dat " + " ".join(vectors), ".endc", ".end", ""]
    ngspice.run("\n".join(lines), run_dir, name)
    time_axis, columns = measure.read_wrdata(pathlib.Path(run_dir) / f"{name}.dat",
                                             len(vectors))
    copies = []
    for index in range(len(sources)):
        tp, tn, source, node, ct = columns[5 * index:5 * index + 5]
        copies.append((tp - tn, (source - node) / TUNE_OHM, tp, tn, ct))
    return time_axis, copies


def stepped_tuning(run_dir, band, voltages, hold=TUNE_HOLD, name="tune"):
    """VCTRL held at each voltage in turn behind TUNE_OHM. Returns the
    frequency at each voltage, the load between neighbours and the steady
    current drawn at each voltage."""
    ends = TUNE_START + hold * np.arange(len(voltages))
    pairs = [(0.0, voltages[0])]
    for index, end in enumerate(ends[:-1]):
        pairs += [(end, voltages[index]), (end + TUNE_RAMP, voltages[index + 1])]
    source = "pwl(" + " ".join(f"{t:.5e} {v:.5f}" for t, v in pairs) + ")"
    time_axis, ((tank, current, *_),) = oscillator_run(run_dir, name, band, [source], ends[-1])
    try:
        freqs, firsts, lasts = blocks.point_cycles(time_axis, tank, ends, TUNE_WINDOW)
    except ValueError as err:
        raise BlockFailure(f"oscillator band {band}: {err}") from None
    charges, means = blocks.point_charges(time_axis, current, firsts, lasts)
    loads = blocks.step_loads(voltages, charges, means, lasts)
    return freqs, loads, means


def tuning_curves(run_dir):
    """Lookup of each band's curve, measured and noted when the search or the
    time-domain model first asks for it. Bands that neither visits enter no
    figure, so they are not run."""
    measured = {}

    def curve_of(band):
        if band not in measured:
            measured[band] = stepped_tuning(run_dir, band, TUNING_VOLTAGES)[0]
            REPORT.note(f"band {band}: " + " ".join(f"{f / 1e9:.4f}" for f in measured[band]) +
                        " GHz at " + " ".join(f"{v:.2f}" for v in TUNING_VOLTAGES) + " V")
        return measured[band]

    return curve_of


def lock_point(run_dir, band, vctrl):
    """Kvco, frequency, VCTRL load and pin current at the lock voltage.

    Two copies start together below the lock voltage and one steps above it,
    so that the slow settling of the oscillator's coupled varactor bias is
    common to both and drops out of the differences."""
    low, high = vctrl - KVCO_SPAN, vctrl + KVCO_SPAN
    step = (f"pwl(0 {low:.5f} {LOCK_STEP_AT:.5e} {low:.5f} "
            f"{LOCK_STEP_AT + TUNE_RAMP:.5e} {high:.5f})")
    time_axis, copies = oscillator_run(run_dir, "lockpoint", band, [f"{low:.5f}", step],
                                       LOCK_STOP)
    ends = np.array([LOCK_STEP_AT, LOCK_STOP])
    results = []
    for tank, current, *_ in copies:
        try:
            freqs, firsts, lasts = blocks.point_cycles(time_axis, tank, ends, TUNE_WINDOW)
        except ValueError as err:
            raise BlockFailure(f"oscillator band {band} at {vctrl:.3f} V: {err}") from None
        charges, means = blocks.point_charges(time_axis, current, firsts, lasts)
        results.append((freqs[-1], charges[-1] - charges[0], means[-1]))
    (f_low, q_low, i_low), (f_high, q_high, i_high) = results
    try:
        kvco = blocks.tuning_gain((low, high), (f_low, f_high))
    except ValueError as err:
        raise BlockFailure(f"oscillator band {band} at {vctrl:.3f} V: {err}") from None
    load = (q_high - q_low) / (high - low)
    if not load > 0:
        raise BlockFailure(f"oscillator band {band}: VCTRL load of {load * 1e15:.0f} fF")
    return kvco, 0.5 * (f_low + f_high), load, 0.5 * (i_low + i_high)


def tail_pushing(time_axis, copies, band):
    """Phase drift per unit of steady current into CT (rad/C), from the copy
    with PUSH_CURRENT out of CT and the one with it into CT."""
    freqs = []
    for tank, *_ in copies:
        try:
            found, _, _ = blocks.point_cycles(time_axis, tank, [LOCK_STOP], TUNE_WINDOW)
        except ValueError as err:
            raise BlockFailure(f"oscillator band {band} with its tail pushed: {err}") from None
        freqs.append(found[0])
    return 2 * math.pi * (freqs[1] - freqs[0]) / (2 * PUSH_CURRENT)


def oscillator_body(band, vctrl, source_ohm=5e3):
    """The loaded oscillator of loop.tuning_deck, without its control block."""
    text = loop.tuning_deck(band, vctrl, source_ohm=source_ohm)
    return text.split("\n.control")[0]


def isf_run(run_dir, band, vctrl, frequency):
    """Charge kicks into TP of one copy, one every KICK_GAP cycles, stepping
    through the cycle, beside two copies with PUSH_CURRENT out of and into CT.
    The mean of the pushed copies' crossings takes out the slow drift of the
    start, and their difference gives the tail pushing. Returns the ISF, the
    bias points of one clean cycle before the first kick and the pushing."""
    period = 1 / frequency
    kicks = np.array([KICK_START + index * KICK_GAP * period + index / KICKS * period
                      for index in range(KICKS)])
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for kick in kicks:
        points.append(f"{kick - KICK_WIDTH / 2:.6e} 0 {kick:.6e} {peak:.6e} "
                      f"{kick + KICK_WIDTH / 2:.6e} 0")
    stop = max(kicks[-1] + (KICK_GAP + 1) * period, LOCK_STOP)
    source = f"{vctrl:.5f}"
    extra = [f"Ikick 0 kick0 pwl({' '.join(points)})",
             f"Ipush1 push1 0 dc {PUSH_CURRENT:.4e}", f"Ipush2 0 push2 dc {PUSH_CURRENT:.4e}"]
    time_axis, copies = oscillator_run(run_dir, "isf", band, [source] * 3, stop, extra=extra,
                                       step=solver.ISF_STEP)
    pushing = tail_pushing(time_axis, copies[1:], band)

    # pushed copies drift apart in opposite senses, so their mean is the unkicked twin
    kicked = blocks.rising_crossings(time_axis, copies[0][0])
    out_of, into = (blocks.rising_crossings(time_axis, copy[0]) for copy in copies[1:])
    count = min(out_of.size, into.size)
    reference = 0.5 * (out_of[:count] + into[:count])
    crossings = noise.drift_free_crossings(kicked, reference)
    phases, sensitivity = noise.isf_from_kicks(crossings, kicks, KICK_CHARGE, KICK_SKIP,
                                               KICK_FIT)

    # bias points of the kicked copy's last clean cycle before its first kick
    clean = kicked[kicked < kicks[0]]
    if clean.size < 3:
        raise BlockFailure("oscillator: fewer than three cycles before the first kick")
    _, _, tp, tn, ct = copies[0]
    cycle_start, cycle_stop = clean[-2], clean[-1]
    samples = cycle_start + np.arange(NOISE_POINTS) / NOISE_POINTS * (cycle_stop - cycle_start)
    bias = [(float(np.interp(t, time_axis, tp)), float(np.interp(t, time_axis, tn)),
             float(np.interp(t, time_axis, ct))) for t in samples]
    return phases, sensitivity, bias, pushing


def quiet_coil(run_dir):
    """The coil cell from the run's netlist with noiseless resistors."""
    text = (pathlib.Path(run_dir) / "cells.spice").read_text()
    match = re.search(r"^\.subckt\s+coil\s.*?^\.ends\b[^\n]*", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockFailure("the netlist holds no coil cell")
    lines = []
    for line in match.group(0).splitlines():
        if re.match(r"^\s*r", line, re.IGNORECASE):
            line = line.split(";")[0].rstrip() + " noisy=0"
        lines.append(line)
    lines[0] = re.sub(r"\bcoil\b", "coil_quiet", lines[0], count=1, flags=re.IGNORECASE)
    return "\n".join(lines)


def oscillator_noise(run_dir, band, vctrl, bias, frequency):
    """Noise currents into TP and CT, both held at each bias point, by .noise.

    The coil's own noise leaves TP and enters TN at once, so its low
    frequency part moves no phase. The coil in the oscillator is therefore
    made noiseless, and a lone coil with both ends held gives its current
    noise at the carrier. Returns the frequencies, the TP and CT densities
    (one row a bias point) and the coil's density at the carrier."""
    body = oscillator_body(band, vctrl)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".ic"))
    body = body.replace("Xcoil tp tn ct 0 coil", "Xcoil tp tn ct 0 coil_quiet")
    if "coil_quiet" not in body:
        raise BlockFailure("the oscillator deck has no coil line to replace")
    tp, tn, ct = bias[0]
    lines = [body, quiet_coil(run_dir),
             f"Vhp tp 0 dc {tp:.5f} ac 1", f"Vhn tn 0 dc {tn:.5f}", f"Vhc ct 0 dc {ct:.5f}",
             "Hsense sense 0 Vhp 1", "Htail tail 0 Vhc 1",
             "Xlone cp cn cct 0 coil", "Vcp cp 0 dc 0 ac 1", "Vcn cn 0 dc 0",
             "Rct cct 0 1g noisy=0", "Hlone lone 0 Vcp 1",
             ".control", "set num_threads=1"]
    for index, (tp, tn, ct) in enumerate(bias):
        lines += [f"alter vhp dc = {tp:.5f}", f"alter vhn dc = {tn:.5f}", f"alter vhc dc = {ct:.5f}"]
        for output, name in (("sense", "tpnoise"), ("tail", "ctnoise")):
            lines += [f"noise v({output}) vhp dec 10 1k 1g", "setplot previous",
                      f"wrdata {name}{index}.dat onoise_spectrum"]
    lines += [f"noise v(lone) vcp lin 3 {0.99 * frequency:.6e} {1.01 * frequency:.6e}",
              "setplot previous", "wrdata coilnoise.dat onoise_spectrum", ".endc", ".end", ""]
    ngspice.run("\n".join(lines), run_dir, "oscnoise")

    spectra = {"tpnoise": [], "ctnoise": []}
    for index in range(len(bias)):
        for name in spectra:
            freqs, density = spectrum(run_dir, f"{name}{index}.dat")
            spectra[name].append(density ** 2)
    _, coil = noise.read_spectrum(pathlib.Path(run_dir) / "coilnoise.dat", least=3)
    if coil.size != 3:
        raise BlockFailure(f"coil noise has {coil.size} points, 3 expected")
    return freqs, np.array(spectra["tpnoise"]), np.array(spectra["ctnoise"]), float(coil[1] ** 2)


# ----------------------------------------------------------------------------
# Filter noise
# ----------------------------------------------------------------------------

def filter_noise(run_dir, vctrl, load):
    """Noise at VCTRL with the pump open, the oscillator's load on VCTRL."""
    text = "\n".join([
        "* loop filter noise", ".include header.spice", ".include cells.spice",
        "Xlpf 0 vcp vctrl lpf", f"Cload vctrl 0 {load:.4e}",
        "Idrv 0 vcp dc 0 ac 1",
        f"Vbias bias 0 {vctrl:.4f}", "Rhold vcp bias 1G noisy=0",
        ".control", "set num_threads=1", "noise v(vctrl) idrv dec 10 1k 100meg",
        "setplot previous", "wrdata filternoise.dat onoise_spectrum", ".endc", ".end", ""])
    ngspice.run(text, run_dir, "filternoise")
    freqs, density = spectrum(run_dir, "filternoise.dat")
    return freqs, density ** 2


# ----------------------------------------------------------------------------
# Record of the blocks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class BlockFigures:
    """What the loop model takes from the blocks at one corner, in SI units."""
    supply: float                   # VDD of the corner (V)
    window: float                   # narrower side of the lock window (s)
    wlo_trip: float                 # WLO comparator trip (V)
    whi_trip: float                 # WHI comparator trip (V)
    arbiter_offset: float           # skew, UP ahead of DN, at which ARB changes (s)
    voltages: tuple                 # tuning points (V)
    curves: Callable                # band to its frequencies at the tuning points (Hz),
                                    # measured when first asked for
    band: int                       # band the search ends on
    lock_voltage: float             # VCTRL at lock (V)
    kvco: float                     # oscillator gain at the lock voltage (Hz/V)
    frequency: float                # oscillator frequency at lock (Hz)
    load: float                     # oscillator's load on VCTRL (F)
    leak: float                     # current drawn from VCTRL at lock (A)
    pump_current: float             # DN current at the lock voltage (A)
    gain_code8: float               # pump's charge per unit skew near its zero, code 8 (A)
    gain_trim: float                # the same at the settled code (A)
    trim_code: int                  # code on which the trim rests
    zero_code8: float               # skew of zero charge at code 8 (s), REF leading
    arbiter_turn: float             # skew at which ARB turns in the loop's wiring (s)
    dac_lsb: float                  # UP current a DAC code (A)
    mismatch: float                 # UP over DN at code 8, less one
    pump_noise: tuple               # frequencies (Hz) and pump current PSD (A^2/Hz)
    reset_pulse: float              # PFD reset pulse (s)
    cycle_times: np.ndarray         # one reference cycle at zero skew, code 8 (s)
    cycle_current: np.ndarray       # pump current over that cycle (A)
    loop_filter: Filter             # fitted filter without the oscillator's load
    isf_phases: np.ndarray          # phases of the charge kicks (rad)
    isf: np.ndarray                 # phase step a unit of kicked charge (rad/C)
    pushing: float                  # tail pushing (rad/s per A into CT)
    oscillator_noise: tuple         # frequencies, TP and CT densities, coil density
    filter_noise: tuple             # frequencies (Hz) and VCTRL PSD (V^2/Hz)


def measure_blocks(run_dir, vdd):
    """Every block at the corner prepared in run_dir, supply vdd."""
    REPORT.note(f"solver: {solver.describe()} for the tank decks; block decks take "
                f"their own steps from benches/solver.py")

    # blocks that the model cannot carry
    bias_block(run_dir)
    window = lock_window(run_dir, vdd)
    wlo_trip, whi_trip = comparator_trips(run_dir)
    offset = arbiter_offset(run_dir)

    # band and lock point on the loaded oscillator
    curves = tuning_curves(run_dir)
    result = search.band_search(TUNING_VOLTAGES, curves, wlo_trip=wlo_trip, whi_trip=whi_trip)
    if result.search_failed:
        raise BlockFailure(f"the band search failed, bands visited {result.visited}")
    vctrl = result.lock_voltage
    kvco, frequency, load, leak = lock_point(run_dir, result.band, vctrl)
    REPORT.figure("band", result.band, 0)
    REPORT.figure("lock_vctrl_v", vctrl, 4)
    REPORT.figure("kvco_mhz_per_v", kvco / 1e6, 1)
    REPORT.figure("vctrl_load_ff", load * 1e15, 0)
    REPORT.figure("vctrl_leak_na", leak * 1e9, 2)

    # pump, DAC, PFD and filter
    pump = pump_block(run_dir, vctrl)
    reset_pulse, cycle_times, cycle_current = pump_cycle(run_dir, vctrl, vdd)
    fallback, trimmed, turn = in_loop_gains(run_dir, vctrl, vdd, pump["lsb"], reset_pulse)
    filt = loop.fitted_filter(run_dir)
    REPORT.note(f"filter_fit: R1 {filt.r1 / 1e3:.2f} kohm, C1 {filt.c1 * 1e12:.2f} pF, "
                f"C2 {filt.c2 * 1e12:.3f} pF, R2 {filt.r2 / 1e3:.2f} kohm, "
                f"C3 {filt.c3 * 1e12:.3f} pF")

    # oscillator noise
    phases, sensitivity, bias, pushing = isf_run(run_dir, result.band, vctrl, frequency)
    REPORT.figure("isf_kicks", phases.size, 0)
    REPORT.figure("isf_rms_rad_per_fc", math.sqrt(np.mean(sensitivity ** 2)) * 1e-15, 5)
    REPORT.figure("isf_mean_rad_per_fc", np.mean(sensitivity) * 1e-15, 6)
    REPORT.figure("tail_pushing_mhz_per_ma", pushing / (2 * math.pi) * 1e-9, 2)
    REPORT.figure("tail_dc_gain_rad_per_fc", pushing * 1e-15, 6)
    osc_noise = oscillator_noise(run_dir, result.band, vctrl, bias, frequency)
    vctrl_noise = filter_noise(run_dir, vctrl, load)

    return BlockFigures(
        supply=vdd, window=window, wlo_trip=wlo_trip, whi_trip=whi_trip, arbiter_offset=offset,
        voltages=TUNING_VOLTAGES, curves=curves, band=result.band, lock_voltage=vctrl,
        kvco=kvco, frequency=frequency, load=load, leak=leak, pump_current=pump["icp"],
        gain_code8=fallback.gain, gain_trim=trimmed.gain, trim_code=trimmed.code,
        zero_code8=fallback.zero, arbiter_turn=turn,
        dac_lsb=pump["lsb"], mismatch=pump["mismatch"], pump_noise=pump["noise"],
        reset_pulse=reset_pulse, cycle_times=cycle_times, cycle_current=cycle_current,
        loop_filter=filt, isf_phases=phases, isf=sensitivity, pushing=pushing,
        oscillator_noise=osc_noise, filter_noise=vctrl_noise)
