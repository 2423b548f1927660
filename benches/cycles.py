#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cycles.py  Ten reference cycles on the whole transistor loop
# ----------------------------------------------------------------------------
"""The loop starts in lock at the corner's band and lock voltage with REF
leading FB by 30 ps at the PFD's pins. In each of ten REF cycles the divider
must count exactly 32 oscillator cycles between its FB edges, and the pump's
net charge must correct the preset error.

Prints count_errors and wrong_sign. Run by signoff (bench cycles) or alone:
    python3 benches/cycles.py --corner slow --dir build/cycles/slow
"""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock     # noqa: E402
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure  # noqa: E402

PHASE_ERROR = 30e-12
CYCLES = 10
CODE = 8
VCP_WIRE = 5e-15

# The closed run ends just past the REF and FB edges that close the tenth cycle.
END_MARGIN = 0.5e-9


def closed_deck(band, vctrl, t_ref):
    enables = dict(loop.RUN_ENABLES, EN_PFD=t_ref - 2e-9)
    body = loop.loop_body(band, vctrl, enables, ref=(t_ref, CYCLES + 2), code=CODE)
    tstop = t_ref + CYCLES * loop.T_REF + END_MARGIN
    vectors = [f"v({loop.REF_PIN})", "v(FB)", "v(xpll.TP)", "v(xpll.TN)", f"v({loop.C1_NODE})",
               "v(xpll.VCP)", "v(VCTRL)"]
    return loop.deck(f"ten cycles band {band} at {vctrl:.4f} V", body, tstop, vectors,
                     "cycles.dat"), len(vectors)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/cycles"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, ngspice.CELLS)
    loop.hold_bias(run_dir)
    vdd, _ = ngspice.corner_vdd_temp(args.corner)
    print(f"solver: {solver.describe()}")

    # band and lock voltage from the loaded oscillator
    result, _ = loop.find_lock_point(run_dir)
    print(f"band = {result.band}")
    print(f"search_vctrl_v = {result.lock_voltage:.4f}")

    # filter values for the pump's charge
    filt = loop.fitted_filter(run_dir)

    # The free runs and the first REF edge are timed as in the lock bench, which
    # reads the preset over 24 to 32 ns and starts REF after 16 ns.
    vctrl, fb_edges, f_vco = loop.preset_lock(run_dir, result.band, result.lock_voltage,
                                              result.kvco, code=CODE, tstop=lock.FREE_TIME,
                                              window=lock.FREE_WINDOW)
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"free_running_ghz = {f_vco / 1e9:.5f}")

    # ten cycles from a 30 ps lead
    delay = loop.ref_driver_delay(run_dir)
    print(f"ref_driver_delay_ps = {delay * 1e12:.1f}")
    t_ref = loop.first_ref_edge(fb_edges, PHASE_ERROR, after=lock.START_AFTER, delay=delay)
    text, count = closed_deck(result.band, vctrl, t_ref)
    ngspice.run(text, run_dir, "cycles")
    times, (ref, fb, tp, tn, zero, vcp, vctl) = measure.read_wrdata(run_dir / "cycles.dat", count)

    ref_edges = measure.edges(times, ref, vdd / 2, "rise")
    fb_edges = measure.edges(times, fb, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges, period=loop.T_REF)
    print(f"start_error_ps = {errors[0] * 1e12:.2f}")

    # count: oscillator cycles between the FB edges of the ten REF cycles
    # (counted between REF edges, an oscillator edge that the correction moves
    # across a REF edge would read 33 then 31 with the divider still right)
    vco_edges = measure.edges(times, tp - tn, 0.0, "rise")
    fb_paired = ref_edges[:CYCLES + 1] + errors[:CYCLES + 1]
    counts = measure.cycle_counts(fb_paired, vco_edges)
    print("counts: " + " ".join(str(int(c)) for c in counts))

    # sign: pump charge of each cycle, between the midpoints of the REF cycles
    middles = ref_edges[:CYCLES + 1] - loop.T_REF / 2
    charges = measure.pump_charges(times, vcp, zero, vctl, filt.r1, filt.c2 + VCP_WIRE, filt.r2,
                                   middles)
    print("charges_fc: " + " ".join(f"{q * 1e15:.2f}" for q in charges))
    expected = measure.correction_sign(errors[0])

    if len(counts) < CYCLES or len(charges) < CYCLES:
        print(f"cycles: only {len(counts)} cycles were measured", file=sys.stderr)
        return 1
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"count_errors = {measure.count_errors(counts[:CYCLES], loop.RATIO)}")
    print(f"wrong_sign = {measure.wrong_sign_cycles(charges, expected)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"cycles: {err}", file=sys.stderr)
        sys.exit(1)
