#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# step.py  Whole transistor loop against the model on a REF step
# ----------------------------------------------------------------------------
"""Whole transistor loop against the phase-domain model on a REF step.

    python3 benches/step.py --corner tt --dir build/step
"""
import argparse
import os
import pathlib
import sys
import time
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock     # noqa: E402
import loop     # noqa: E402
import ngspice  # noqa: E402
import offset   # noqa: E402
import solver   # noqa: E402
from model import measure, phase_domain  # noqa: E402

STEP = 100e-12
CODE = 8

# The largest difference falls near 100 ns. From 0.33 us on, a longer run moves
# the fitted lock point by less than 0.2 ps and step_error_pct by less than 0.1.
RUN_TIME = 0.36e-6

# The sweep spans -42 to +102 ps after its six settling cycles, the span of
# the step's own phase error, at 6 ps a cycle. Five points then fall within
# 15 ps of the pump's zero.
GAIN_FIRST_SKEW = -78e-12
GAIN_DRIFT = 6e-12
GAIN_CYCLES = 31


@dataclass
class LoopStep:
    band: int
    filt: phase_domain.Filter
    load: float
    icp: float
    kvco: float
    v_lock: float
    v_start: float
    ref_edges: np.ndarray
    errors: np.ndarray
    wall_s: float


# ---- model parameters and preset

def parameters(run_dir):
    """Band, search voltage, filter, varactor load and pump gain at the corner."""
    result, _ = loop.find_lock_point(run_dir)
    print(f"band = {result.band}")
    print(f"search_vctrl_v = {result.lock_voltage:.4f}")
    filt = loop.fitted_filter(run_dir)
    print(f"filter_fit: R1 {filt.r1 / 1e3:.2f} kohm, C1 {filt.c1 * 1e12:.2f} pF, "
          f"C2 {filt.c2 * 1e12:.3f} pF, R2 {filt.r2 / 1e3:.2f} kohm, C3 {filt.c3 * 1e12:.3f} pF")
    return result, filt


def closed_deck(band, vctrl, t_ref, run_time):
    # The DAC bits are static levels at CODE, as in fallback. Leaving the logic
    # out keeps XSPICE parts out of the deck, so the free runs and the closed
    # run share exactly one solver setting.
    enables = dict(loop.RUN_ENABLES, EN_PFD=t_ref - 2e-9)
    cycles = int(run_time / loop.T_REF) + 2
    body = loop.loop_body(band, vctrl, enables, ref=(t_ref, cycles), code=CODE)
    vectors = [f"v({loop.REF_PIN})", "v(FB)", "v(VCTRL)", "v(xpll.TP)", "v(xpll.TN)"]
    text = loop.deck(f"step band {band} at {vctrl:.4f} V", body, t_ref + run_time, vectors,
                     "step.dat")
    return text, len(vectors)


# ---- whole loop from the locked preset

def loop_step(run_dir, corner, run_time=RUN_TIME, step=STEP):
    """Measure the model's parameters, run the closed loop from its preset
    with REF `step` ahead and return the phase error at every REF edge."""
    started = time.time()
    vdd, _ = ngspice.corner_vdd_temp(corner)
    result, filt = parameters(run_dir)

    load = loop.varactor_load(run_dir, result.band, result.lock_voltage)
    print(f"vctrl_load_ff = {load * 1e15:.0f}")

    # preset from free runs at the lock voltage, no slow-mode offset
    v_lock, v_start, fb_edges, f_start, kvco = lock.preset_start(
        run_dir, result.band, result.lock_voltage, result.kvco, 0.0, ())
    print(f"preset_vctrl_v = {v_lock:.5f}")
    print(f"start_vctrl_v = {v_start:.5f}")
    print(f"free_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"free_running_ghz = {f_start / 1e9:.6f}")

    # Pump gain over the step's span with every load the pump's inputs have in
    # the loop. Driven from two plain drivers the pump reads about 0.6 of it.
    found = offset.sweep(run_dir, v_lock, CODE, load, solver.TANK_STEP, GAIN_FIRST_SKEW,
                         GAIN_DRIFT, GAIN_CYCLES)
    icp = found.gain
    print(f"pump_gain_ua = {icp * 1e6:.1f}")
    print(f"zero_charge_skew_ps = {found.zero_skew * 1e12:.2f}")
    print(f"arb_offset_ps = {found.arb_zero * 1e12:.2f}")

    delay = loop.ref_driver_delay(run_dir, "free_search")
    print(f"ref_driver_delay_ps = {delay * 1e12:.1f}")
    t_ref = loop.first_ref_edge(fb_edges, step, after=lock.START_AFTER, delay=delay)

    # closed loop
    text, count = closed_deck(result.band, v_start, t_ref, run_time)
    ngspice.run(text, run_dir, "step", timeout=4 * 3600)
    times, waves = measure.read_wrdata(pathlib.Path(run_dir) / "step.dat", count)
    ref, fb, _, tp, tn = waves

    # the preset holds in the closed deck
    free_times, (_, free_tp, free_tn, _) = measure.read_wrdata(
        pathlib.Path(run_dir) / "free_start.dat", 4)
    window = (t_ref - 2e-9 - lock.FREE_WINDOW, t_ref - 2e-9)
    f_free = lock.window_frequency(free_times, free_tp, free_tn, *window)
    f_closed = lock.window_frequency(times, tp, tn, *window)
    mismatch = f_closed / f_free - 1
    print(f"preset_mismatch_ppm = {mismatch * 1e6:.2f}")
    if abs(mismatch) > lock.PRESET_TOLERANCE:
        raise loop.BenchError(f"the closed run's first cycles differ from its preset run by "
                              f"{mismatch * 1e6:.1f} ppm")

    ref_edges = measure.edges(times, ref, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, measure.edges(times, fb, vdd / 2, "rise"),
                                  period=loop.T_REF)
    np.savetxt(pathlib.Path(run_dir) / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    return LoopStep(result.band, filt, load, icp, kvco, v_lock, v_start, ref_edges, errors,
                    time.time() - started)


def compare(run):
    """The model from the run's own start against the run, both about the
    lock point that fits the run best. Returns the figure."""
    loaded = run.filt.loaded(run.load)
    since = run.ref_edges - run.ref_edges[0]
    filter_offset = run.v_lock - run.v_start
    unit = phase_domain.response(loaded, run.icp, run.kvco, 1.0, 0.0, since)
    forced = phase_domain.response(loaded, run.icp, run.kvco, 0.0, filter_offset, since)
    lock_point = measure.fitted_lock_point(run.errors, unit, forced)
    step = run.errors[0] - lock_point
    predicted = step * unit + forced
    bandwidth, margin = phase_domain.margins(loaded, run.icp, run.kvco)
    print(f"model_bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"model_pm_deg = {margin:.1f}")
    print(f"start_error_ps = {run.errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {measure.final_error(run.errors) * 1e12:.2f}")
    print(f"lock_point_ps = {lock_point * 1e12:.2f}")
    print(f"step_ps = {step * 1e12:.1f}")
    print(f"least_error_ps = {np.min(run.errors) * 1e12:.1f}")
    print(f"model_least_error_ps = {(np.min(predicted) + lock_point) * 1e12:.1f}")
    worst, at = measure.largest_difference(run.errors - lock_point, predicted, step)
    print(f"worst_at_ns = {since[at] * 1e9:.1f}")
    return worst


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/step"))
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6)
    args = parser.parse_args()
    run_dir = ngspice.prepare(args.dir, args.corner, ngspice.CELLS)
    loop.hold_bias(run_dir)
    print(f"solver: {solver.describe()}")
    run = loop_step(run_dir, args.corner, args.run_us * 1e-6)
    worst = compare(run)
    print(f"wall_s = {run.wall_s:.0f}")
    print(f"step_error_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"step: {err}", file=sys.stderr)
        sys.exit(1)
