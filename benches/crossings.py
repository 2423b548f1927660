#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  Block benches at the corner crossings
# ----------------------------------------------------------------------------
"""Run the block decks once at each crossing of the corner ranges, judge each
figure against its block budget and write the result table. A run of some
decks only adds a section of its own to the whole run's page.

    python3 benches/crossings.py --dir build/crossings --output doc/crossings.rst
    python3 benches/crossings.py --decks pfd --dir build/crossings_pfd
"""
import argparse
import concurrent.futures
import dataclasses
import datetime
import math
import os
import pathlib
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import ngspice  # noqa: E402
import run_all  # noqa: E402
import tuning   # noqa: E402


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str


CROSSINGS = [
    Crossing("cold_slow",  "ss", 1.14, -40, "wcs", "slow and cold"),
    Crossing("hot_fast",   "ff", 1.14, 125, "bcs", "fast and hot at low supply"),
    Crossing("ss_bcs",     "ss", 1.14, 125, "bcs", "slow transistors, fast passives"),
    Crossing("ff_wcs",     "ff", 1.26, -40, "wcs", "fast transistors, slow passives"),
]

ORDER = ["divider", "vco", "bias", "wcomp", "pfd", "refdiv", "lockwin", "sarb", "cp", "lpf"]

# The model bench measures every block itself through the crossing's header
# and netlist, so it shares no figures with the block decks.
MODEL = "model"
RUNS = ORDER + [MODEL]

# Longest runs first, so that the last job to finish is a short one.
FIRST = [MODEL, "vco", "divider", "lockwin"]

MODEL_TIMEOUT = 5400

# Decks of benches/blocks that the crossings leave out, with the reason.
LEFT_OUT = {
    "trim_cosim": "logic only, co-simulated in Icarus, so no corner bears on it",
}


class BudgetError(ValueError):
    pass


# ============================================================================
# Budgets
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Check:
    label: str
    values: object
    low: float = None
    high: float = None

    def judge(self, fig):
        """Values of the check and whether every one lies in the budget."""
        values = [float(value) for value in self.values(fig)]
        if not values or any(math.isnan(value) for value in values):
            raise BudgetError(f"{self.label}: no usable figure")
        inside = all((self.low is None or value >= self.low) and
                     (self.high is None or value <= self.high) for value in values)
        return values, inside

    def budget(self):
        if self.low is None and self.high is None:
            return "reported"
        if self.low is None:
            return f"at most {self.high:g}"
        if self.high is None:
            return f"at least {self.low:g}"
        if self.low == self.high:
            return f"{self.low:g}"
        return f"{self.low:g} to {self.high:g}"


def names(*keys):
    return lambda fig: [fig[key] for key in keys]


def tuned(*keys):
    """Figures that tuning.py derives from the raw figures of vco.sp."""
    def values(fig):
        # min() and max() pass over a NaN that is not first, so every raw
        # figure is checked before the summary is taken
        if not all(math.isfinite(float(value)) for value in fig.values()):
            raise BudgetError("a figure of vco.sp is not a number")
        rows = {name: value for name, value, _ in tuning.summary(fig)}
        return [rows[key] for key in keys]
    return values


def pump_deviation(fig):
    """UP and DN at each VCP point against their own value at 0.55 V, in %."""
    deviations = []
    for side in ("iup", "idn"):
        centre = fig[f"{side}_ua_550"]
        if centre <= 0:
            raise BudgetError(f"{side} at 0.55 V is {centre} uA")
        deviations += [100 * (fig[f"{side}_ua_{mv}"] / centre - 1) for mv in (250, 400, 700, 850)]
    return deviations


BUDGETS = {
    "bias": [
        Check("each output (uA)", names("i_out_min_ua", "i_out_max_ua"), 16, 24),
        Check("start after EN at full supply (ns)", names("start_ns"), None, 640),
        Check("output after a supply ramp (uA)", names("ramp_out_ua"), 16, 24),
        Check("reference (mV)", names("vref_mv"), 667, 737),
    ],
    "wcomp": [
        Check("I_CMP from the bias cell (uA)", names("icmp_ua")),
        Check("WHI trip (mV)", names("whi_rise_mv"), 825, 875),
        Check("WLO trip (mV)", names("wlo_set_mv"), 225, 275),
        Check("hysteresis (mV)", names("whi_hyst_mv", "wlo_hyst_mv"), 5, 20),
    ],
    "pfd": [
        Check("reset pulse (ps)", names("t_d_ps"), 120, 200),
        Check("REF to UP less FB to DN (ps)", names("path_mismatch_ps"), -2, 2),
    ],
    "refdiv": [
        Check("CLK75 (MHz)", names("clk75_mhz"), 74.9, 75.1),
        Check("REF rise margin inside CLK75 high (ns)", names("ref_margin_ns"), 0, None),
    ],
    "lockwin": [
        Check("window (ns)", names("window_lead_ns", "window_lag_ns"), 0.35, 0.65),
        Check("REFOK fall after REF stops (ns)", names("refok_fall_ns"), None, 25),
        Check("REFOK drops with REF 10 % slow", names("refok_false_drops"), 0, 0),
    ],
    "sarb": [
        Check("offset (ps)", names("offset_ps"), -3, 3),
        Check("skew sweep monotonic", names("sweep_monotonic"), 1, 1),
        Check("undecided skews in the sweep", names("sweep_undecided"), 0, 0),
    ],
    "cp": [
        Check("I_CP from the bias cell (uA)", names("i_cp_bias_ua")),
        Check("UP and DN at 0.55 V (uA)", names("iup_ua_550", "idn_ua_550"), 135, 165),
        Check("UP and DN over 0.25 to 0.85 V (%)", pump_deviation, -3, 3),
        Check("dummy buffer offset (mV)", names("offset_max_mv"), None, 10),
        Check("DAC DNL (LSB)", names("dnl_max_lsb"), None, 0.25),
        Check("DAC monotonic", names("monotonic"), 1, 1),
    ],
    "lpf": [
        Check("total capacitance (pF)", names("c_total_pf")),
    ],
    "vco": [
        Check("I_VCO, I_BUF and I_DIV1 from the bias cell (uA)",
              names("i_vco_bias_ua", "i_buf_bias_ua", "i_div_bias_ua")),
        Check("bands in order", tuned("bands_ordered"), 1, 1),
        Check("Kvco over the bands that reach 4.70 to 4.90 GHz (MHz/V)",
              tuned("kvco_min", "kvco_max"), 220, 285),
        Check("band overlap (%)", tuned("overlap_min_pct"), 30, None),
        Check("coverage low end (GHz)", tuned("f_low_ghz"), None, 4.70),
        Check("coverage high end (GHz)", tuned("f_high_ghz"), 4.90, None),
        Check("buffer swing over 4.70 to 4.90 GHz (mV p-p differential)",
              tuned("out_swing_mvpp"), 600, None),
        Check("tank swing after start-up, every band and point (mV p-p)",
              tuned("tank_swing_min_mvpp"), 300, None),
        Check("VCTRL leak (nA)", tuned("vctrl_leak_na"), None, 100),
    ],
    "model": [
        Check("phase margin (deg)", names("pm_deg"), 50, None),
        Check("unity-gain frequency (MHz)", names("bw_mhz"), 1.2, 3.0),
        Check("Icp (uA)", names("icp_ua")),
        Check("in-loop gain at code 8 and at the settled code (uA)",
              names("gain_code8_ua", "gain_trim_ua")),
        Check("Kvco at the lock point (MHz/V)", names("kvco_mhz_per_v")),
    ],
    "divider": [
        Check("ratio on the tank at both ends", names("ratio_tank_low", "ratio_tank_high"),
              31.9, 32.1),
        Check("ratio at 5.3 GHz, tank swing", names("ratio_ghz_5.3"), 31.9, 32.1),
        Check("range points missed", names("range_fail"), 0, 0),
        Check("converter duty (%)",
              names("duty_ck_pct_tank_low", "duty_ck_pct_tank_high",
                    "duty_ck_pct_ghz_5.3"), 40, 60),
        Check("tank low end, band 0 at 0.25 V (GHz)", names("f_tank_low_ghz"), None, 4.70),
        Check("tank high end, band 7 at 0.85 V (GHz)", names("f_tank_high_ghz"), 4.90, None),
        Check("tank swing at the low end (mV p-p)", names("tank_low_mvpp")),
        Check("stage 1 current (mA)", names("idd_s1_low_ma")),
        Check("chain power (mW)", names("power_low_mw")),
    ],
}


def judge(deck, fig):
    """Rows of (label, values, budget, inside) for one deck; a figure that is
    missing or unusable gives a row with no values that counts as a miss."""
    rows = []
    for check in BUDGETS[deck]:
        try:
            values, inside = check.judge(fig)
        except (KeyError, BudgetError, ValueError, ZeroDivisionError) as err:
            rows.append((check.label, None, check.budget(), False, f"not measured ({err})"))
            continue
        rows.append((check.label, values, check.budget(), inside, ""))
    return rows


# ============================================================================
# Runs
# ============================================================================

def header(crossing, seed=1):
    models = ngspice.pdk_models() / "models"
    process, passives = crossing.process, crossing.passives
    lines = [
        f"* crossing {crossing.name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{passives}",
        f".lib {models}/cornerCAP.lib cap_{passives}",
        f".lib {models}/cornerHBT.lib hbt_{passives}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vdd:.2f}",
    ]
    return "\n".join(lines) + "\n"


def model_environment(crossing, run_dir):
    """Variables that hand the crossing to model_bench.py as signoff hands it a corner."""
    return {"SIGNOFF_HEADER": str(run_dir / "header.spice"),
            "SIGNOFF_NETLIST": str(run_dir / "cells.spice"),
            "SIGNOFF_VDD": f"{crossing.vdd:.2f}",
            "SIGNOFF_TEMP": f"{crossing.temp:g}",
            "SIGNOFF_CORNER": crossing.name,
            "SIGNOFF_DIR": str(run_dir)}


def run_model(crossing, folder):
    """Figures of the model bench at one crossing."""
    try:
        import model_blocks
    except ImportError as err:
        raise ngspice.SimulationError(f"model bench cannot be imported ({err})") from None

    run_dir = folder / crossing.name / MODEL
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "header.spice").write_text(header(crossing))
    (run_dir / "cells.spice").write_text(ngspice.cells_netlist(model_blocks.CELLS))
    command = [sys.executable, str(ROOT / "benches" / "model_bench.py"),
               "--corner", crossing.name, "--dir", str(run_dir)]
    try:
        proc = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                              timeout=MODEL_TIMEOUT,
                              env={**os.environ, **model_environment(crossing, run_dir)})
    except subprocess.TimeoutExpired as err:
        raise ngspice.SimulationError(f"model bench ran over {MODEL_TIMEOUT} s") from err
    (run_dir / "model.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        lines = [line.removeprefix("model: ") for line in proc.stderr.splitlines()]
        raise ngspice.SimulationError("\n".join(lines) or f"model bench exit {proc.returncode}")
    return ngspice.figures(proc.stdout)


def run_deck(crossing, deck, folder):
    """Figures of one deck at one crossing, and its wall time."""
    started = time.time()
    if deck == MODEL:
        return run_model(crossing, folder), time.time() - started
    run_dir = ngspice.prepare(folder / crossing.name / deck, "tt", run_all.DECKS[deck])
    (run_dir / "header.spice").write_text(header(crossing))
    text = (ROOT / "benches" / "blocks" / f"{deck}.sp").read_text()
    fig = ngspice.figures(ngspice.run(text, run_dir, deck))
    return fig, time.time() - started


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        # the table this script writes is no change to the run's sources
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                                ".", ":!doc/crossings.rst"],
                               cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty.strip() else "")


def save_figures(path, results):
    """Every figure and wall time of the run, one 'crossing.deck.name = value' a line."""
    lines = []
    for (name, deck), outcome in results.items():
        if isinstance(outcome, Exception):
            lines.append(f"# {name}.{deck} failed: {failure(outcome)}")
            continue
        fig, wall = outcome
        lines += [f"{name}.{deck}.{key} = {value:.6g}" for key, value in fig.items()
                  if key != "wall_s"]
        lines.append(f"{name}.{deck}.wall_s = {wall:.0f}")
    path.write_text("\n".join(lines) + "\n")


# ============================================================================
# Result table
# ============================================================================

def failure(err):
    """The first line of a failed run that names its cause."""
    lines = [line.strip() for line in str(err).splitlines() if line.strip()]
    causes = [line for line in lines if not line.startswith("ngspice failed on")]
    return (causes or lines or ["no message"])[0]


def show(values):
    if values is None:
        return "none"
    if len(values) == 1 or min(values) == max(values):
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(intro, widths, head, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(w) for w in widths), ""]
    for row in [head] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def section(number, title):
    text = f"{number}. {title}"
    return [text, "=" * len(text), ""]


def miss_list(misses, intro, none):
    if not misses:
        return [none, ""]
    return [intro, ""] + [f"- {miss}" for miss in misses] + [""]


def deck_rows(crossing, deck, outcome):
    """Table rows (block, figure, value, budget, result) of one deck's run
    at one crossing, and its misses."""
    if isinstance(outcome, Exception):
        reason = failure(outcome)
        return ([[deck, "bench", "none", "runs", f"failed ({reason})"]],
                [f"{crossing.name}, {deck}: the bench failed ({reason})"])
    rows, misses = [], []
    for label, values, budget, inside, note in judge(deck, outcome[0]):
        if budget == "reported" and values is not None:
            result = "reported"
        else:
            result = "met" if inside else (note or "missed")
        if result not in ("met", "reported"):
            misses.append(f"{crossing.name}, {deck}, {label}: {show(values)} against {budget}")
        rows.append([deck, label, show(values), budget, result])
    return rows, misses


def report(crossings, decks, results, source, command, not_run=()):
    """The reStructuredText result page and the list of misses."""
    title = "Block benches at the corner crossings"
    lines = [".. " + "-" * 76,
             ".. crossings.rst  Block benches at the corner crossings",
             ".. " + "-" * 76, "",
             "=" * len(title), title, "=" * len(title), "",
             f"Generated by benches/crossings.py from ``{command}``, run on {source}. "
             "Edits are lost at the next run.", ""]

    lines += section(1, "Crossings")
    lines += ["Each block deck of benches/blocks ran once at each crossing of the specification's "
              "ranges, with the kit's rppd and cap_cmim corners as the passives. Every block took "
              "its currents from an instance of the bias cell at the same crossing. The model "
              "bench (benches/model_bench.py) then measured the blocks at each crossing and ran "
              "the loop model from those figures.", ""]
    lines += table("The crossings are listed in the following table.", (14, 12, 10, 14, 10, 40),
                   ["Crossing", "Transistors", "Supply (V)", "Temperature (C)", "Passives", "Case"],
                   [[c.name, c.process, f"{c.vdd:.2f}", f"{c.temp:g}", c.passives, c.about]
                    for c in crossings])
    if not_run:
        lines += ["The run was stopped before the crossings "
                  f"{', '.join(c.name for c in not_run)}, which are not in this page.", ""]
    lines += ["The following decks were not run at the crossings:", ""]
    lines += [f"- {deck}: {reason}." for deck, reason in LEFT_OUT.items()]
    lines.append("")

    misses = []
    number = 2
    for crossing in crossings:
        rows = []
        for deck in decks:
            found, missed = deck_rows(crossing, deck, results[(crossing.name, deck)])
            rows += found
            misses += missed
        lines += section(number, f"Results {crossing.about}")
        lines += table(f"The figures at {crossing.name} ({crossing.process}, {crossing.vdd:.2f} V, "
                       f"{crossing.temp:g} C, passives {crossing.passives}) are listed in the "
                       "following table.", (10, 40, 18, 14, 18),
                       ["Block", "Figure", "Value", "Budget", "Result"], rows)
        number += 1

    lines += section(number, "Misses")
    lines += miss_list(misses, "Every figure outside its budget and every bench that failed is "
                               "listed below.",
                       "Every figure lies inside its budget at every crossing.")

    rows = []
    for crossing in crossings:
        cells = []
        for deck in decks:
            outcome = results[(crossing.name, deck)]
            cells.append("failed" if isinstance(outcome, Exception) else f"{outcome[1]:.0f}")
        rows.append([crossing.name] + cells)
    lines += section(number + 1, "Wall times")
    lines += table("The wall time in seconds of each run, one ngspice process on one thread, "
                   "is listed in the following table.", [12] + [8] * len(decks),
                   ["Crossing"] + decks, rows)
    return "\n".join(lines).rstrip() + "\n", misses


# ---- a run of some decks alone, added to the whole run's page

OWN_RUN = ".. run of its own: "


def own_run_section(number, crossings, decks, results, source, command, not_run=()):
    """Section of a run of `decks` alone, and its misses."""
    title = f"Run of the {', '.join(decks)} deck{'s' if len(decks) > 1 else ''} alone"
    lines = [f"{OWN_RUN}{','.join(decks)}", ""]
    lines += section(number, title)
    subject = "The decks were" if len(decks) > 1 else "The deck was"
    lines += [f"{subject} run alone at the crossings by ``{command}``, on {source}. "
              "The sections above stay those of the whole run.", ""]
    if not_run:
        lines += ["The run was stopped before the crossings "
                  f"{', '.join(c.name for c in not_run)}.", ""]
    rows, misses = [], []
    for crossing in crossings:
        for deck in decks:
            found, missed = deck_rows(crossing, deck, results[(crossing.name, deck)])
            rows += [[crossing.name] + row for row in found]
            misses += missed
    lines += table("The figures of this run are listed in the following table.",
                   (12, 10, 36, 16, 12, 14),
                   ["Crossing", "Block", "Figure", "Value", "Budget", "Result"], rows)
    lines += miss_list(misses, "The figures outside their budget in this run are listed below.",
                       "Every figure of this run lies inside its budget.")
    walls = [[crossing.name] + ["failed" if isinstance(results[(crossing.name, deck)], Exception)
                                else f"{results[(crossing.name, deck)][1]:.0f}" for deck in decks]
             for crossing in crossings]
    lines += table("The wall time in seconds of each run of this section is listed in the "
                   "following table.", [12] + [10] * len(decks), ["Crossing"] + decks, walls)
    return lines, misses


def without_own_run(page, decks):
    """The page less an earlier section of a run of `decks` alone, and the
    number that the next section takes."""
    if not page.strip():
        raise ValueError("a run of some decks alone needs the whole run's page first")
    kept, skipping = [], False
    for line in page.rstrip().splitlines():
        if line.startswith(OWN_RUN):
            skipping = line == f"{OWN_RUN}{','.join(decks)}"
        if not skipping:
            kept.append(line)
    numbers = [int(line.split(".")[0]) for line, under in zip(kept, kept[1:] + [""])
               if line[:1].isdigit() and ". " in line and under and set(under) == {"="}]
    if not numbers:
        raise ValueError("the page has no numbered sections")
    return "\n".join(kept).rstrip() + "\n", max(numbers) + 1


def start_order(pair):
    crossing, deck = pair
    return (FIRST.index(deck) if deck in FIRST else len(FIRST), CROSSINGS.index(crossing))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default="build/crossings")
    parser.add_argument("--output", default="doc/crossings.rst")
    parser.add_argument("--only", default=",".join(c.name for c in CROSSINGS),
                        help="comma-separated crossing names")
    parser.add_argument("--decks", default=",".join(RUNS),
                        help="comma-separated deck names; a run of some decks is added to "
                             "the whole run's page as a section of its own")
    parser.add_argument("--jobs", type=int, default=1,
                        help="decks run at once, one ngspice thread each")
    args = parser.parse_args()

    known = {c.name: c for c in CROSSINGS}
    wanted = [name for name in args.only.split(",") if name]
    unknown = [name for name in wanted if name not in known]
    if unknown or not wanted:
        print(f"error: unknown crossing {', '.join(unknown) or 'list'}; "
              f"known: {', '.join(known)}", file=sys.stderr)
        return 2
    crossings = [known[name] for name in wanted]
    if sorted(ORDER + list(LEFT_OUT)) != sorted(run_all.DECKS):
        print("error: the deck list differs from benches/blocks/run_all.py", file=sys.stderr)
        return 2
    decks = [deck for deck in args.decks.split(",") if deck]
    if not decks or any(deck not in RUNS for deck in decks):
        print(f"error: decks must be among {', '.join(RUNS)}", file=sys.stderr)
        return 2
    decks = sorted(set(decks), key=RUNS.index)

    source = commit()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    command = "python3 benches/crossings.py " + " ".join(sys.argv[1:])
    folder = pathlib.Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    output = pathlib.Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)

    # A run of some decks only is added to the whole run's page as a section
    # of its own, and the whole run's sections are left as they stand.
    own = decks != RUNS
    whole_page = output.read_text() if own and output.is_file() else ""
    if own and not whole_page.strip():
        print(f"error: {output} holds no whole run to add this run to", file=sys.stderr)
        return 2
    results = {}
    done = []

    def finished(crossing):
        return all((crossing.name, deck) in results for deck in decks)

    # The files are rewritten after every crossing that finishes, so a run that
    # is stopped still leaves the crossings it finished.
    def write_files():
        while len(done) < len(crossings) and finished(crossings[len(done)]):
            done.append(crossings[len(done)])
        ordered = {(c.name, d): results[(c.name, d)] for c, d in pairs
                   if (c.name, d) in results}
        save_figures(folder / "figures.txt", ordered)
        if own:
            kept, number = without_own_run(whole_page, decks)
            lines, misses = own_run_section(number, done, decks, results, f"{stamp} at {source}",
                                            command, crossings[len(done):])
            text = kept + "\n" + "\n".join(lines).rstrip() + "\n"
        else:
            text, misses = report(done, decks, results, f"{stamp} at {source}", command,
                                  crossings[len(done):])
        output.write_text(text)
        (folder / "misses.txt").write_text("".join(f"{miss}\n" for miss in misses))
        return misses

    pairs = [(crossing, deck) for crossing in crossings for deck in decks]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        running = {pool.submit(run_deck, crossing, deck, folder): (crossing, deck)
                   for crossing, deck in sorted(pairs, key=start_order)}
        for future in concurrent.futures.as_completed(running):
            crossing, deck = running[future]
            key = (crossing.name, deck)
            try:
                results[key] = future.result()
                print(f"{crossing.name}.{deck}.wall_s = {results[key][1]:.0f}", flush=True)
            except ngspice.SimulationError as err:
                results[key] = err
                print(f"{crossing.name}.{deck}: FAILED: {failure(err)}", flush=True)
            misses = write_files()
    print(f"figures written to {folder / 'figures.txt'}")
    print(f"table written to {output}")
    print(f"misses = {len(misses)}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
