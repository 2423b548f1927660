#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Logic bench: pll_ctrl in Icarus around the loop model
# ----------------------------------------------------------------------------
import argparse
import os
import pathlib
import shutil
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim.sv", ROOT / "rtl" / "pll_ctrl.sv",
           ROOT / "rtl" / "reset_sync.sv"]
CASE_MODULE = "cases"
CASE_FOLDER = ROOT / "tests" / "logic"
TOP = "pll_ctrl"

CASES = [
    "cold_start_tt", "cold_start_slow", "cold_start_fast",
    "search_top_band", "search_bottom_band", "search_failed", "search_failed_low",
    "search_gap_fails",
    "reference_stopped", "loss_of_lock_and_relock",
    "temperature_drift_warming", "temperature_drift_cooling", "saturated_then_reband",
    "mismatch_beyond_dac", "fallback", "register_writes_every_state", "reset_in_mid_trim",
    "reset_outputs_known", "r1_zero_10p3_holds", "r1_zero_8p05_noise_settles", "r1_drifting_zero",
    "drifting_zero_arbiter_noise", "ref_dropout_refok",
]


class BenchError(Exception):
    pass


def results(xml_path):
    """Pass or failure message of each case in cocotb's results file."""
    if not xml_path.is_file():
        raise BenchError(f"cocotb wrote no results file {xml_path}")
    try:
        tree = ElementTree.parse(xml_path)
    except ElementTree.ParseError as error:
        raise BenchError(f"{xml_path} cannot be read ({error})") from None
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if case.find("skipped") is not None:
            outcome[name] = "skipped"
        elif failure is not None:
            message = (failure.get("message") or failure.text or "failed").strip()
            outcome[name] = message.splitlines()[0] if message else "failed"
        else:
            outcome[name] = None
    return outcome


def summarise(cases, outcome, details):
    """One line a case and the count of failed cases; a case with no result
    counts as failed, and a result for a case not asked for is an error."""
    stray = sorted(set(outcome) - set(cases))
    if stray:
        raise BenchError(f"results for cases not listed: {', '.join(stray)}")
    lines, failures = [], 0
    for name in cases:
        result = outcome.get(name, "did not run")
        if result is None:
            lines.append(f"pass  {name}: {details.get(name, '')}")
        else:
            failures += 1
            lines.append(f"FAIL  {name}: {result}")
    return lines, failures


def run(run_dir, cases):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed (make setup)") from None
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in SOURCES + [CASE_FOLDER / f"{CASE_MODULE}.py"]:
        if not source.is_file():
            raise BenchError(f"{source} is missing")

    run_dir.mkdir(parents=True, exist_ok=True)
    report = run_dir / "cases.txt"
    report.unlink(missing_ok=True)
    xml_path = run_dir / "results.xml"
    xml_path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=run_dir / "sim_build",
                     always=True, timescale=("1ns", "1ps"), log_file=run_dir / "build.log")
    except Exception as error:
        raise BenchError(f"Icarus build of {TOP} failed ({error}); see {run_dir / 'build.log'}") \
            from None
    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(ROOT), str(CASE_FOLDER)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module=CASE_MODULE, hdl_toplevel=TOP, build_dir=run_dir / "sim_build",
                    test_dir=run_dir, results_xml=str(xml_path), testcase=cases, seed=1,
                    extra_env={"LOGIC_REPORT": str(report)}, log_file=run_dir / "sim.log")
    except Exception as error:
        raise BenchError(f"Icarus run failed ({error}); see {run_dir / 'sim.log'}") from None
    details = {}
    if report.is_file():
        for line in report.read_text().splitlines():
            name, _, text = line.partition("|")
            details[name] = text
    return results(xml_path), details


def main():
    parser = argparse.ArgumentParser(description="Logic bench: pll_ctrl in Icarus around the loop model")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    args = parser.parse_args()
    cases = args.case or CASES
    unknown = sorted(set(cases) - set(CASES))
    if unknown:
        print(f"error: unknown case {', '.join(unknown)}", file=sys.stderr)
        return 2

    began = time.monotonic()
    try:
        outcome, details = run(pathlib.Path(args.dir).resolve(), cases)
        lines, failures = summarise(cases, outcome, details)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"wall_s = {time.monotonic() - began:.1f}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
