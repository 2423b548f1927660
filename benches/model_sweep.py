#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_sweep.py  Loop model at every oscillator point and corner
# ----------------------------------------------------------------------------
"""Loop model with the lock forced to every oscillator point.

    python3 benches/model_sweep.py --dir build/model-sweep
"""
import argparse
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop          # noqa: E402
import model_blocks  # noqa: E402
import ngspice       # noqa: E402
from model import phase_domain, search  # noqa: E402

CORNERS     = ("tt", "slow", "fast")
VOLTAGES    = tuple(np.round(np.linspace(0.25, 0.85, 7), 4))
HOLD        = 10e-9
TARGET      = (4.70e9, 4.90e9)
BANDWIDTH   = (1.2e6, 3.0e6)
MARGIN      = 50.0


def point_loads(steps):
    """Load at each point from the loads of the steps on either side."""
    steps = np.asarray(steps, dtype=float)
    return np.concatenate(([steps[0]], 0.5 * (steps[1:] + steps[:-1]), [steps[-1]]))


def corner_rows(corner, folder):
    run_dir = ngspice.prepare(folder / corner, corner, model_blocks.CELLS)
    pump = model_blocks.pump_block(run_dir, 0.55, report=False)
    down_voltages, down = pump["down_curve"]
    filt = loop.fitted_filter(run_dir)

    rows = []
    for band in range(search.BANDS):
        freqs, steps, _ = model_blocks.stepped_tuning(run_dir, band, VOLTAGES, hold=HOLD,
                                                      name=f"sweep{band}")
        kvcos = np.gradient(freqs, VOLTAGES, edge_order=2)
        loads = point_loads(steps)
        for index, vctrl in enumerate(VOLTAGES):
            icp = float(np.interp(vctrl, down_voltages, down))
            loaded = filt.loaded(loads[index])
            try:
                bandwidth, margin = phase_domain.margins(loaded, icp, kvcos[index])
                closed = phase_domain.closed_loop_bandwidth(loaded, icp, kvcos[index])
            except ValueError:
                bandwidth = margin = closed = float("nan")
            rows.append((corner, band, vctrl, freqs[index], kvcos[index], loads[index], icp,
                         bandwidth, closed, margin))
    return rows, filt


def misses(rows):
    return [row for row in rows
            if not (BANDWIDTH[0] <= row[7] <= BANDWIDTH[1] and row[9] >= MARGIN)]


def summary(rows, label):
    bandwidths = np.array([row[7] for row in rows])
    margins = np.array([row[9] for row in rows])
    if np.any(~np.isfinite(bandwidths)):
        return f"{label}: {np.sum(~np.isfinite(bandwidths))} points without a unity-gain crossing"
    return (f"{label}: bandwidth {bandwidths.min() / 1e6:.2f} to {bandwidths.max() / 1e6:.2f} "
            f"MHz, phase margin {margins.min():.1f} to {margins.max():.1f} deg, "
            f"{len(misses(rows))} of {len(rows)} points outside 1.2 to 3.0 MHz or under 50 deg")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default="build/model-sweep")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    started = time.time()
    folder = pathlib.Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    lines = [f"Written by benches/model_sweep.py (make model-sweep) at commit {commit}.",
             "Schematic blocks at each corner. Kvco and the VCTRL load come from the loaded",
             "oscillator's stepped tuning run, Icp is the DN current at the point's VCTRL, and",
             "the filter is fitted at the corner. bw is the open-loop unity-gain frequency and",
             "bw3db the closed-loop -3 dB frequency.", ""]
    failed = []
    table = []
    first = len(lines)
    for corner in args.corners.split(","):
        try:
            rows, filt = corner_rows(corner, folder)
        except (RuntimeError, ValueError, OSError) as err:
            failed.append(corner)
            lines.append(f"{corner}: FAILED: {str(err).splitlines()[0]}")
            continue
        table += rows
        lines.append(f"{corner}: filter R1 {filt.r1 / 1e3:.2f} kohm, C1 {filt.c1 * 1e12:.2f} pF, "
                     f"C2 {filt.c2 * 1e12:.3f} pF, R2 {filt.r2 / 1e3:.2f} kohm, "
                     f"C3 {filt.c3 * 1e12:.3f} pF")
        lines.append(summary(rows, f"{corner}, all points"))
        inside = [row for row in rows if TARGET[0] <= row[3] <= TARGET[1]]
        if inside:
            lines.append(summary(inside, f"{corner}, points at 4.70 to 4.90 GHz"))
    notes = lines[first:]
    lines += ["", f"{'corner':<6} {'band':>4} {'vctrl_v':>8} {'f_ghz':>7} {'kvco_mhz_v':>10} "
                  f"{'load_ff':>8} {'icp_ua':>7} {'bw_mhz':>7} {'bw3db_mhz':>9} {'pm_deg':>7}"]
    for corner, band, vctrl, freq, kvco, load, icp, bandwidth, closed, margin in table:
        lines.append(f"{corner:<6} {band:>4} {vctrl:>8.4f} {freq / 1e9:>7.4f} {kvco / 1e6:>10.1f} "
                     f"{load * 1e15:>8.0f} {icp * 1e6:>7.2f} {bandwidth / 1e6:>7.3f} "
                     f"{closed / 1e6:>9.3f} {margin:>7.2f}")
    results = folder / "results.txt"
    results.write_text("\n".join(lines) + "\n")
    print("\n".join(notes))
    print(f"results: {results}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
