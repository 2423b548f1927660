#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convergence.py  Trim zero and static error against solver setting
# ----------------------------------------------------------------------------
import argparse
import json
import pathlib
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock     # noqa: E402
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
import trim     # noqa: E402
from model import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "convergence.rst"
CORNER = "tt"
ZERO_VCTRL = 0.47
TOLERANCE = 0.5e-12
ICP = 150e-6

# ---- settings under study
Edge = solver.EdgeSetting
ZERO_SETTINGS = [
    Edge("step 20 ps, trtol 7", spacing=0, coarse=20e-12, trtol=7),
    Edge("edges 2 ps, trtol 7", spacing=2e-12, coarse=20e-12, trtol=7),
    Edge("edges 2 ps, trtol 1", spacing=2e-12, coarse=20e-12, trtol=1),
    Edge("edges 1 ps, trtol 7", spacing=1e-12, coarse=20e-12, trtol=7),
    Edge("edges 2 ps, trtol 7, window -100 to 900 ps", spacing=2e-12, coarse=20e-12, trtol=7,
         start=-100e-12, stop=900e-12),
]
TRIM_SETTINGS = [
    Edge("edges 2 ps, trtol 7", spacing=2e-12, coarse=20e-12, trtol=7),
    Edge("edges 2 ps, trtol 1", spacing=2e-12, coarse=20e-12, trtol=1),
    Edge("edges 2 ps, trtol 7, reltol 1e-4", spacing=2e-12, coarse=20e-12, trtol=7,
         reltol=1e-4),
    Edge("edges 1 ps, trtol 7", spacing=1e-12, coarse=20e-12, trtol=7),
]


def commit():
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                capture_output=True, text=True, check=True)
        # the report this script writes is no local edit of the run's sources
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", f":!{REPORT.relative_to(ROOT)}"],
                               cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return result.stdout.strip() + (" with local edits" if dirty.stdout.strip() else "")


def fractional_zero(charges):
    code = measure.zero_skew_code(charges)
    low = code if charges[code] <= 0 else code - 1
    return low + charges[low] / (charges[low] - charges[low + 1])


def is_bench_setting(setting):
    chosen = solver.EDGE
    keys = ("spacing", "coarse", "trtol", "reltol", "start", "stop")
    return all(getattr(setting, key) == getattr(chosen, key) for key in keys)


# ---- zero-skew deck

def zero_part(base):
    filt = loop.fitted_filter(ngspice.prepare(base / "filter", CORNER, ngspice.CELLS))
    rows, found = [], {}
    for index, setting in enumerate(ZERO_SETTINGS):
        run_dir = ngspice.prepare(base / f"zero{index}", CORNER, ngspice.CELLS)
        started = time.time()
        charges = lock.zero_charges(run_dir, ZERO_VCTRL, filt, setting)
        wall = time.time() - started
        times, _ = measure.read_wrdata(run_dir / "zero.dat", 3)
        edges = 1e-9 + loop.T_REF * np.arange(int(times[-1] / loop.T_REF))
        inside, outside = setting.window_steps(times, edges)
        try:
            code, zero = measure.zero_skew_code(charges), f"{fractional_zero(charges):.2f}"
        except ValueError:
            code, zero = None, "none"
        row = [setting.name, str(code), zero, f"{charges[8] * 1e15:+.3f}",
               f"{inside * 1e12:.2f}", f"{outside * 1e12:.2f}", f"{wall:.0f}"]
        print(" | ".join(row), flush=True)
        rows.append(row)
        found[setting] = (code, charges[8] / ICP)
    agree, sentences = verdict(found, ZERO_SETTINGS)
    return {"rows": rows, "agree": agree, "sentences": sentences}


# ---- trim bench's pump side

def walk_steps(run_dir, setting):
    """Largest step inside and outside the edge windows of the code 8 run."""
    times, _ = measure.read_wrdata(pathlib.Path(run_dir) / "pump8.dat", len(trim.VECTORS))
    edges = trim.FIRST_EDGE + loop.T_REF * np.arange(int(times[-1] / loop.T_REF) + 1)
    return [f"{step * 1e12:.2f}" for step in setting.window_steps(times, edges)]


def trim_part(base):
    point = trim.oscillator_point(ngspice.prepare(base / "osc", CORNER, trim.CELLS))
    rows, found = [], {}
    for index, setting in enumerate(TRIM_SETTINGS):
        run_dir = ngspice.prepare(base / f"trim{index}", CORNER, trim.CELLS)
        started = time.time()
        walk = trim.trim_walk(run_dir, point, setting)
        wall = time.time() - started
        fallback, settled = walk.results[8], walk.results[walk.code]
        row = [setting.name, " ".join(str(c) for c in walk.sequence), str(walk.code),
               f"{fallback.error * 1e12:+.2f}", f"{settled.error * 1e12:+.2f}",
               f"{max(abs(r.residual) for r in walk.results.values()) * 1e12:.3f}",
               *walk_steps(run_dir, setting), f"{wall:.0f}"]
        print(" | ".join(row), flush=True)
        rows.append(row)
        found[setting] = (walk.code, fallback.error, settled.error)
    agree, sentences = verdict(found, TRIM_SETTINGS)
    return {"rows": rows, "agree": agree, "sentences": sentences, "band": point.band,
            "vctrl": point.vctrl}


def verdict(found, settings):
    """Sentences comparing every other setting with the bench's, and whether
    the code held and each static error moved less than TOLERANCE."""
    chosen = [s for s in settings if is_bench_setting(s)]
    if len(chosen) != 1:
        raise ValueError("the study holds no row with the bench's edge setting")
    reference = found[chosen[0]]
    sentences, agree = [], True
    for setting in settings:
        if setting is chosen[0] or not setting.spacing:
            continue
        other = found[setting]
        moved = [abs(a - b) for a, b in zip(reference[1:], other[1:])]
        same = other[0] == reference[0] and all(m < TOLERANCE for m in moved)
        agree &= same
        detail = (" and the static errors moved by " + " and ".join(f"{m * 1e12:.2f} ps"
                                                                    for m in moved)
                  if moved else "")
        sentences.append(f"With {setting.name} the code is {other[0]} against {reference[0]}"
                         f"{detail}, so it {'agrees' if same else 'differs'}.")
    return agree, sentences


# ---- report

def table(intro, columns, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [columns] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(number, title):
    text = f"{number}. {title}"
    return [text, "=" * len(text), ""]


def report(parts):
    lines = [".. " + "-" * 76,
             ".. convergence.rst  Trim zero and static error against solver",
             ".. " + "-" * 76,
             ".. Generated by benches/convergence.py (make convergence). Do not edit.",
             "",
             "==================",
             "Solver convergence",
             "==================",
             ""]

    lines += section(1, "Bench setting")
    lines += [f"The pump-side decks take the setting ``{solver.EDGE.describe()}``. Breakpoints "
              "are placed only in a window after every REF source edge, where they hold the "
              "step to about half their spacing, while the rest of the cycle runs at the "
              "coarse step. "
              f"Every setting below was run at {CORNER} on nominal devices. A setting agrees "
              "with the bench's when the code is the same and every static error moves by "
              f"less than {TOLERANCE * 1e12:.1f} ps.", ""]

    number = 2
    zero = parts.get("zero")
    if zero:
        lines += section(number, "Zero-skew deck")
        lines += table(f"The zero-skew deck of the lock bench (codes 0 to 15 with REF and FB "
                       f"from one driver, VCTRL {ZERO_VCTRL} V) gave the codes below in the "
                       f"run ``{zero['command']}`` at commit {zero['commit']}. Its static error "
                       f"is taken as the skew that cancels the charge at code 8 (that charge "
                       f"over {ICP * 1e6:.0f} uA).",
                       ["Setting", "Zero-skew code", "Zero (code)", "Charge at code 8 (fC)",
                        "Largest step at edges (ps)", "Largest step elsewhere (ps)",
                        "Wall (s)"], zero["rows"])
        lines += [" ".join(zero["sentences"]), ""]
        number += 1
    walk = parts.get("trim")
    if walk:
        lines += section(number, "Trim bench")
        lines += table(f"The trim bench's pump side (band {walk['band']}, VCTRL "
                       f"{walk['vctrl']:.4f} V) walked the trim rule from code 8 as below in "
                       f"the run ``{walk['command']}`` at commit {walk['commit']}. The errors "
                       "are FB less REF at the PFD pins.",
                       ["Setting", "Code sequence", "Settled code", "Error at code 8 (ps)",
                        "Error at settled code (ps)", "Servo residual (ps)",
                        "Largest step at edges (ps)", "Largest step elsewhere (ps)",
                        "Wall (s)"], walk["rows"])
        lines += [" ".join(walk["sentences"]), ""]
        number += 1

    names = {"zero": "zero-skew deck", "trim": "trim bench"}
    converged = all(part["agree"] for part in parts.values()) and len(parts) == 2
    lines += section(number, "Result")
    text = [f"The bench setting {'has' if part['agree'] else 'has not'} converged on the "
            f"{names[name]}." for name, part in parts.items()]
    text += [f"The {names[name]} part was not run, so the study is not complete."
             for name in names if name not in parts]
    lines += [" ".join(text), ""]
    return "\n".join(lines), converged


def main():
    parser = argparse.ArgumentParser(description="Trim zero and static error against solver")
    parser.add_argument("--part", choices=["zero", "trim", "both", "report"], default="both",
                        help="report rewrites doc/convergence.rst from the stored results")
    parser.add_argument("--dir", default="build/convergence")
    args = parser.parse_args()
    base = pathlib.Path(args.dir)
    base.mkdir(parents=True, exist_ok=True)
    command = "make convergence" if args.part == "both" else \
        f"python3 benches/convergence.py --part {args.part}"
    revision = commit()
    try:
        for name, run in (("zero", zero_part), ("trim", trim_part)):
            if args.part in (name, "both"):
                result = run(base)
                result.update(command=command, commit=revision)
                (base / f"{name}.json").write_text(json.dumps(result, indent=1))
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"convergence: {err}", file=sys.stderr)
        return 1

    # both parts, the earlier one from its own run when only one ran now
    parts = {name: json.loads((base / f"{name}.json").read_text())
             for name in ("zero", "trim") if (base / f"{name}.json").is_file()}
    if "trim" in parts and len(parts["trim"]["rows"][0]) == 7:
        # results stored before the step columns, read from the run folders
        for index, (row, setting) in enumerate(zip(parts["trim"]["rows"], TRIM_SETTINGS)):
            row[6:6] = walk_steps(base / f"trim{index}", setting)
    text, converged = report(parts)
    REPORT.write_text(text)
    print(f"converged = {int(converged)}")
    return 0 if converged else 1


if __name__ == "__main__":
    sys.exit(main())
