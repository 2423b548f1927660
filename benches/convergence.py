#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# convergence.py  Trim zero and static error against solver setting
# ----------------------------------------------------------------------------
import argparse
import json
import os
import pathlib
import pickle
import re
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
    Edge("step 20 ps", spacing=0, coarse=20e-12),
    Edge("edges 2 ps, 0 to 600 ps", spacing=2e-12, coarse=20e-12),
    Edge("edges 2 ps, -80 to 600 ps", spacing=2e-12, coarse=20e-12, start=-80e-12),
    Edge("edges 4 ps, -80 to 600 ps", spacing=4e-12, coarse=20e-12, start=-80e-12),
]

# The trim bench refuses a window that opens less than 32 ps ahead of a FB
# source edge, so every trim setting opens its window at -80 ps.
TRIM_SETTINGS = [
    Edge("edges 2 ps", spacing=2e-12, coarse=20e-12, start=-80e-12),
    Edge("edges 4 ps", spacing=4e-12, coarse=20e-12, start=-80e-12),
    Edge("edges 4 ps, trtol 1", spacing=4e-12, coarse=20e-12, trtol=1, start=-80e-12),
]


# ---- model bench: block steps before the study and now
MODEL_STEPS_BEFORE = {
    "WINDOW_STEP": 5e-12,
    "LOSS_STEP":   20e-12,
    "RAMP_STEP":   1e-9,
    "CYCLE_STEP":  2e-12,
    "ISF_STEP":    1 / (solver.F_VCO * 100),
}
MODEL_KICK_GAP_BEFORE = 9

# figure, row, largest change allowed, unit
MODEL_ROWS = [
    ("pm_deg",         "phase_margin",     0.1,   "deg"),
    ("bw_mhz",         "bandwidth",        0.01,  "MHz"),
    ("lock_us",        "lock_time",        0.0,   "us"),
    ("trim_us",        "trim_time",        0.0,   "us"),
    ("window_lead_ns", "lock_window_lead", 0.0,   "ns"),
    ("window_lag_ns",  "lock_window_lag",  0.0,   "ns"),
    ("jitter_ps",      "jitter",           0.02,  "ps"),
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

def zero_row(base, index, setting):
    filt = loop.fitted_filter(ngspice.prepare(base / "filter", CORNER, ngspice.CELLS))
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
    return row, (code, {"8": charges[8] / ICP})


# ---- trim bench's pump side

def walk_steps(run_dir, setting):
    """Largest step inside and outside the edge windows of the code 8 run,
    the warm-up cycle left out."""
    times, _ = measure.read_wrdata(pathlib.Path(run_dir) / "pump8.dat", len(trim.VECTORS))
    count = int(times[-1] / loop.T_REF) + 1
    edges = trim.FIRST_EDGE + loop.T_REF * np.arange(trim.WARM_CYCLES, count)
    keep = times >= trim.FIRST_EDGE + (trim.WARM_CYCLES - 0.5) * loop.T_REF
    return [f"{step * 1e12:.2f}" for step in setting.window_steps(times[keep], edges)]


def trim_row(base, index, setting, corner):
    """The bench's walk, started by its own UP-current sweep, under `setting`."""
    vdd, _ = ngspice.corner_vdd_temp(corner)
    stored = base / "point.pickle"
    if stored.is_file():
        point = pickle.loads(stored.read_bytes())
    else:
        point = trim.oscillator_point(ngspice.prepare(base / f"osc{os.getpid()}", corner,
                                                      trim.CELLS))
        stored.write_bytes(pickle.dumps(point))
    run_dir = ngspice.prepare(base / f"trim{index}", corner, trim.CELLS)
    currents = trim.up_currents(run_dir, point.vctrl)
    started = time.time()
    walk = trim.trim_walk(run_dir, point, setting, vdd, currents=currents)
    wall = time.time() - started
    fallback, settled = walk.results[8], walk.results[walk.code]
    codes = sorted(walk.results, reverse=True)
    row = [setting.name, " ".join(str(c) for c in codes), str(walk.code),
           f"{fallback.error * 1e12:+.2f}", f"{settled.error * 1e12:+.2f}",
           f"{max(abs(r.residual) for r in walk.results.values()) * 1e12:.3f}",
           *walk_steps(run_dir, setting), f"{wall:.0f}"]
    errors = {str(code): walk.results[code].error for code in codes}
    return row, (walk.code, errors), {"band": point.band, "vctrl": point.vctrl}


def verdict(found, settings, walked=False):
    """Sentences comparing every other setting with the bench's, and whether
    the code held and the static error of every code run by both moved less
    than TOLERANCE."""
    chosen = [s for s in settings if is_bench_setting(s)]
    if len(chosen) != 1:
        raise ValueError("the study holds no row with the bench's edge setting")
    reference = found[chosen[0].name]
    sentences, agree = [], True
    for setting in settings:
        if setting is chosen[0] or not setting.spacing:
            continue
        code, errors = found[setting.name]
        shared = [key for key in reference[1] if key in errors]
        moved = max((abs(errors[key] - reference[1][key]) for key in shared), default=0.0)
        same = code == reference[0] and bool(shared) and moved < TOLERANCE
        agree &= same
        counted = "the one shared code" if len(shared) == 1 else f"{len(shared)} shared codes"
        sentence = (f"With {setting.name} the code is {code} against {reference[0]} and the "
                    f"static error of {counted} moved by at most "
                    f"{moved * 1e12:.2f} ps, so it {'agrees' if same else 'differs'}.")
        if walked and code != reference[0] and shared and moved < TOLERANCE:
            sentence += (" The code follows the arbiter's decisions alone, so one of them "
                         "changed while no static error moved by more than the tolerance.")
        sentences.append(sentence)
    return agree, sentences


# ---- model bench

def model_record(corner, before, after, runs):
    """Row figures and wall time of two model bench logs at one corner, the
    first on the earlier steps and the second on the bench's own."""
    names = [name for name, *_ in MODEL_ROWS] + ["wall_s"]
    found = []
    for path in (before, after):
        figures = ngspice.figures(pathlib.Path(path).read_text())
        missing = [name for name in names if name not in figures]
        if missing:
            raise ValueError(f"{path} holds no {', '.join(missing)}")
        found.append({name: figures[name] for name in names})
    return {"corner": corner, "runs": list(runs), "figures": found}


def step_text(value):
    return f"{value * 1e9:g} ns" if value >= 1e-10 else f"{value * 1e12:.3g} ps"


def model_steps():
    import model_blocks
    moved = [f"{name} from {step_text(old)} to {step_text(getattr(solver, name))}"
             for name, old in MODEL_STEPS_BEFORE.items()
             if not np.isclose(old, getattr(solver, name), rtol=1e-6, atol=0)]
    if model_blocks.KICK_GAP != MODEL_KICK_GAP_BEFORE:
        moved.append(f"KICK_GAP from {MODEL_KICK_GAP_BEFORE} to {model_blocks.KICK_GAP} "
                     "oscillator cycles")
    return moved


def model_verdict(record):
    before, after = record["figures"]
    over = [name for name, _, bound, _ in MODEL_ROWS
            if abs(after[name] - before[name]) > bound + 1e-9]
    corner = record["corner"]
    if over:
        return False, (f"The model bench's steps moved {', '.join(over)} by more than the "
                       f"bound at {corner}.")
    return True, f"The model bench's steps kept every row figure within its bound at {corner}."


def models_sentence(records):
    """One sentence for the corners within bound, one for each corner over it."""
    within = [record["corner"] for record in records if model_verdict(record)[0]]
    sentences = [model_verdict(record)[1] for record in records
                 if not model_verdict(record)[0]]
    if within:
        corners = within[0] if len(within) == 1 else \
            ", ".join(within[:-1]) + " and " + within[-1]
        sentences.insert(0, "The model bench's steps kept every row figure within its bound "
                            f"at {corners}.")
    return " ".join(sentences)


def change_text(before, after, digits=4):
    change = after - before
    return "0" if abs(change) < 1e-12 else f"{change:+.{digits}g}"


def model_lines(number, records):
    """One section for the model bench, a column pair for each corner run."""
    columns = ["Figure", "Row", "Bound"]
    for record in records:
        columns += [f"{record['corner']}, earlier", f"{record['corner']}, change"]
    rows = []
    for name, row, bound, unit in MODEL_ROWS + [("wall_s", "none", None, "s")]:
        cells = [name, row, "none" if bound is None else f"{bound:g} {unit}"]
        for record in records:
            before, after = (figures[name] for figures in record["figures"])
            cells += [f"{before:g}", change_text(before, after)]
        rows.append(cells)
    runs = sorted({" against the ".join(record["runs"]) for record in records})
    lines = section(number, "Model bench")
    lines += table(f"The model bench's steps and kick spacing moved as follows: "
                   f"{'; '.join(model_steps()) or 'none'}. The ISF kicks and the pushing "
                   f"copies now share one deck (doc/model.rst). The row figures on the earlier "
                   f"steps and their change on the bench's own are listed in the following "
                   f"table, from the {' and the '.join(runs)}. Each wall time is the run's "
                   "own, with other runs on every core beside it.", columns, rows)
    return lines + [models_sentence(records), ""]


def stored_models(base):
    order = ["tt", "slow", "fast"]
    records = [json.loads(path.read_text()) for path in (base / "model").glob("*.json")]
    return sorted(records, key=lambda record: (order + [record["corner"]]).index(
        record["corner"]))


def splice(text, models):
    """The page as it stands with its model sections and result replaced,
    for a model part run where the zero-skew and trim rows are not stored."""
    parts = re.split(r"^(\d+)\. (.+)\n=+\n", text, flags=re.MULTILINE)
    head, kept, result = parts[0], [], ""
    for index in range(1, len(parts), 3):
        title, body = parts[index + 1], parts[index + 2]
        if title == "Result":
            result = body.strip()
        elif not title.startswith("Model bench"):
            kept.append((title, body))
    lines = [head.rstrip("\n"), ""]
    for number, (title, body) in enumerate(kept, start=1):
        lines += section(number, title)[:2] + [body.rstrip("\n"), ""]
    number = len(kept) + 1
    if models:
        lines += model_lines(number, models)
        number += 1
    sentences = [s for s in re.split(r"(?<=\.) ", result)
                 if s and not s.startswith("The model bench's steps")]
    if models:
        sentences.append(models_sentence(models))
    lines += section(number, "Result") + [" ".join(sentences), ""]
    return "\n".join(lines)


# ---- stored rows

def study(name):
    return ZERO_SETTINGS if name == "zero" else TRIM_SETTINGS


def assemble(folder, name):
    """Rows of one part from their files, None until every setting has run."""
    settings = study(name)
    stored = [folder / f"row{index}.json" for index in range(len(settings))]
    if not all(path.is_file() for path in stored):
        return None
    records = [json.loads(path.read_text()) for path in stored]
    for setting, record in zip(settings, records):
        if record["setting"] != setting.name:
            raise ValueError(f"{folder} holds {record['setting']} where {setting.name} "
                             "is studied")
    found = {record["setting"]: (record["code"], record["errors"]) for record in records}
    agree, sentences = verdict(found, settings, walked=name == "trim")
    commits = sorted({record["commit"] for record in records})
    part = {"rows": [record["row"] for record in records], "agree": agree,
            "sentences": sentences, "commit": " and ".join(commits),
            "command": records[0]["command"], "label": records[0]["label"]}
    part.update(records[0].get("point", {}))
    return part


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


def trim_title(label):
    corner, _, sample = label.partition("_sample_")
    return f"Trim bench at {corner}, " + (f"mismatch sample {sample}" if sample else
                                          "nominal devices")


def report(zero, walks, models=()):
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
              "are placed only in a window around every REF source edge, where they hold the "
              "step to about half their spacing, while the rest of the cycle runs at the "
              "coarse step. The window opens ahead of the REF source edge so that it also "
              "holds the FB source edge when FB leads. "
              f"The zero-skew deck was run at {CORNER} on nominal devices, and the trim bench "
              "at the corners and samples named in its sections. A setting agrees with the "
              "bench's when the code is the same and the static error of every code run by "
              f"both moves by less than {TOLERANCE * 1e12:.1f} ps.", ""]

    number = 2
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
    for walk in walks:
        lines += section(number, trim_title(walk["label"]))
        lines += table(f"The trim bench's pump side (band {walk['band']}, VCTRL "
                       f"{walk['vctrl']:.4f} V) walked the trim rule as the bench does, from "
                       f"the start that its UP-current sweep gives, in the run "
                       f"``{walk['command']}`` at commit {walk['commit']}. The errors are FB "
                       "less REF at the PFD pins, and the steps are those of the code 8 run "
                       "after its warm-up cycles.",
                       ["Setting", "Codes run", "Settled code", "Error at code 8 (ps)",
                        "Error at settled code (ps)", "Servo residual (ps)",
                        "Largest step at edges (ps)", "Largest step elsewhere (ps)",
                        "Wall (s)"], walk["rows"])
        lines += [" ".join(walk["sentences"]), ""]
        number += 1

    if models:
        lines += model_lines(number, models)
        number += 1

    parts = ([("zero-skew deck", zero)] if zero else []) + \
        [("t" + trim_title(walk["label"])[1:], walk) for walk in walks]
    converged = bool(zero) and any(walk["label"] == CORNER for walk in walks) and \
        all(part["agree"] for _, part in parts)
    lines += section(number, "Result")
    text = [f"The bench setting {'has' if part['agree'] else 'has not'} converged on the "
            f"{name}." for name, part in parts]
    if not zero:
        text.append("The zero-skew deck was not run, so the study is not complete.")
    if not any(walk["label"] == CORNER for walk in walks):
        text.append(f"The trim bench was not run at {CORNER}, so the study is not complete.")
    if models:
        text.append(models_sentence(models))
    lines += [" ".join(text), ""]
    return "\n".join(lines), converged


def sample_environment(corner, sample, seed):
    """Run the trim part on a mismatch sample's header and cells, as signoff does."""
    folder = pathlib.Path(sample).resolve()
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).is_file():
            raise ValueError(f"{folder} holds no {name}")
    vdd, temp = ngspice.corner_vdd_temp(corner)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"),
                      SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_CORNER=corner, SIGNOFF_VDD=f"{vdd:.2f}",
                      SIGNOFF_TEMP=f"{temp:g}", SIGNOFF_SEED=str(seed))


def main():
    parser = argparse.ArgumentParser(description="Trim zero and static error against solver")
    parser.add_argument("--part", choices=["zero", "trim", "both", "model", "report"],
                        default="both",
                        help="report rewrites doc/convergence.rst from the stored rows")
    parser.add_argument("--rows", help="settings to run, by index (all when left out)")
    parser.add_argument("--corner", default=CORNER, help="corner of the trim or model part")
    parser.add_argument("--sample", help="folder with a mismatch sample's header.spice and "
                        "cells.spice, for the trim part")
    parser.add_argument("--seed", type=int, default=1, help="number of that sample")
    parser.add_argument("--before", help="model part: log of the model bench on the "
                        "earlier steps")
    parser.add_argument("--after", help="model part: log of the model bench on its own steps")
    parser.add_argument("--runs", nargs=2, metavar=("BEFORE", "AFTER"),
                        help="model part: the runs that wrote those logs, in words")
    parser.add_argument("--dir", default="build/convergence")
    args = parser.parse_args()
    base = pathlib.Path(args.dir)
    base.mkdir(parents=True, exist_ok=True)
    command = "make convergence" if args.part == "both" else \
        f"python3 benches/convergence.py --part {args.part}"
    if args.corner != CORNER:
        command += f" --corner {args.corner}"
    if args.sample:
        command += f" --sample {args.sample} --seed {args.seed}"
    label = args.corner + (f"_sample_{args.seed}" if args.sample else "")
    revision = commit()
    try:
        if args.part == "model":
            if not (args.before and args.after and args.runs):
                raise ValueError("the model part needs --before, --after and --runs")
            record = model_record(args.corner, args.before, args.after, args.runs)
            (base / "model").mkdir(exist_ok=True)
            (base / "model" / f"{args.corner}.json").write_text(json.dumps(record, indent=1))
        if args.sample:
            sample_environment(args.corner, args.sample, args.seed)
        for name in ("zero", "trim"):
            if args.part not in (name, "both"):
                continue
            folder = base / (name if name == "zero" else f"trim_{label}")
            folder.mkdir(parents=True, exist_ok=True)
            settings = study(name)
            chosen = range(len(settings)) if not args.rows else \
                [int(index) for index in args.rows.split(",")]
            for index in chosen:
                setting = settings[index]
                if name == "zero":
                    row, found = zero_row(folder, index, setting)
                    point = {}
                else:
                    row, found, point = trim_row(folder, index, setting, args.corner)
                print(" | ".join(row), flush=True)
                record = {"setting": setting.name, "row": row, "code": found[0],
                          "errors": found[1], "commit": revision, "command": command,
                          "label": label, "point": point}
                (folder / f"row{index}.json").write_text(json.dumps(record, indent=1))
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"convergence: {err}", file=sys.stderr)
        return 1

    # every part whose rows have all run, from this run or earlier ones
    zero = assemble(base / "zero", "zero")
    walks = [part for folder in sorted(base.glob("trim_*"))
             if (part := assemble(folder, "trim")) is not None]
    walks.sort(key=lambda part: (part["label"] != CORNER, part["label"]))
    models = stored_models(base)
    if args.part == "model" and (zero is None or not walks):
        # the page's other parts stand as generated, their rows not being stored here
        REPORT.write_text(splice(REPORT.read_text(), models))
        agree = all(model_verdict(record)[0] for record in models)
        print(f"model steps agree = {int(agree)}")
        return 0 if agree else 1
    text, converged = report(zero, walks, models)
    converged &= all(model_verdict(record)[0] for record in models)
    REPORT.write_text(text)
    print(f"converged = {int(converged)}")
    return 0 if converged else 1


if __name__ == "__main__":
    sys.exit(main())
