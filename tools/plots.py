#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  Phase noise by source from a model bench run
# ----------------------------------------------------------------------------
"""Draws doc/plots/phase_noise.png from the phase_noise.csv that the model
bench writes in its run folder:
    python3 tools/plots.py --run build/model/tt --out doc/plots/phase_noise.png
"""
import argparse
import pathlib
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ("offset_hz", "total_dbc", "reference_dbc", "pump_dbc", "filter_dbc",
           "oscillator_dbc", "free_oscillator_dbc")
LABELS = {"total_dbc": "total", "reference_dbc": "reference (stated)", "pump_dbc": "pump",
          "filter_dbc": "filter R1, R2", "oscillator_dbc": "oscillator in loop",
          "free_oscillator_dbc": "oscillator free-running"}


def read_table(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise ValueError(f"{path}: header is not {','.join(COLUMNS)}")
    data = np.loadtxt(lines[1:], delimiter=",", ndmin=2)
    if data.shape[1] != len(COLUMNS) or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape} values, not a phase-noise table")
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", default="build/model/tt")
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    args = parser.parse_args()
    run = pathlib.Path(args.run)
    try:
        table = read_table(run / "phase_noise.csv")
    except (OSError, ValueError) as err:
        print(f"plots: {err}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    offsets = table["offset_hz"]
    for name, label in LABELS.items():
        style = {"total_dbc": "k-", "free_oscillator_dbc": "k:"}.get(name, "-")
        axes.semilogx(offsets, table[name], style, label=label, linewidth=1.4 if name == "total_dbc" else 1)
    axes.axvspan(1e4, 40e6, color="0.93", zorder=0)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset from 4.8 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise by source, tt (model, estimate from device noise)", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.005, f"Made by tools/plots.py from {run.name}/phase_noise.csv of "
                f"benches/model_bench.py, commit {commit}. Shaded: jitter band 10 kHz to 40 MHz.",
                fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"plots: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
