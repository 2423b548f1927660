#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# swap.py  Behavioural loop, then one block at a time in transistors
# ----------------------------------------------------------------------------
"""The loop first closes on the behavioural fixtures of benches/fixtures/
behavioural (the filter is always the kit's passives). Each later run puts
one more block in transistors, in the order below, and checks that the loop
still corrects a 300 ps preset phase error at tt with the DAC at code 8.

    python3 benches/swap.py --dir build/swap [--jobs 4] [--run-ns 400]
"""
import argparse
import concurrent.futures
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop     # noqa: E402
import ngspice  # noqa: E402
from model import measure  # noqa: E402

ORDER = [[], ["bias"], ["refin", "pfd"], ["cp", "dac"], ["refdiv"], ["sarb"], ["lockwin"],
         ["wcomp"], ["tspc_div4"], ["cml2cmos"], ["cml_div2", "cml_div2_dc"], ["outbuf"],
         ["vco", "coil"]]
PHASE_ERROR = 300e-12
TREND_CYCLES = 8

# behavioural oscillator fixture: 4.45 GHz plus 80 MHz a band, 250 MHz/V above 0.25 V
FIXTURE_BAND = 4
FIXTURE_KVCO = 250e6
FIXTURE_VCTRL = 0.25 + (loop.F_TARGET - 4.45e9 - 80e6 * FIXTURE_BAND) / FIXTURE_KVCO


def swap_run(step, run_dir, run_time):
    transistors = sorted(cell for group in ORDER[:step + 1] for cell in group)
    behavioural = [cell for cell in ngspice.CELLS if cell not in transistors and cell != "lpf"]
    run_dir = ngspice.prepare(run_dir, "tt", ngspice.CELLS, behavioural=behavioural)
    loop.hold_bias(run_dir, behavioural="bias" in behavioural)
    vdd, _ = ngspice.corner_vdd_temp("tt")

    if "vco" in behavioural:
        band, vctrl, kvco = FIXTURE_BAND, FIXTURE_VCTRL, FIXTURE_KVCO
    else:
        result, _ = loop.find_lock_point(run_dir)
        band, vctrl, kvco = result.band, result.lock_voltage, result.kvco
    vctrl, fb_edges, _ = loop.preset_lock(run_dir, band, vctrl, kvco, code=8)
    t_ref = loop.first_ref_edge(fb_edges, PHASE_ERROR, delay=loop.ref_driver_delay(run_dir))

    enables = dict(loop.RUN_ENABLES, EN_PFD=t_ref - 2e-9)
    body = loop.loop_body(band, vctrl, enables, ref=(t_ref, 0), code=8)
    text = loop.deck(f"swap step {step}", body, t_ref + run_time,
                     [f"v({loop.REF_PIN})", "v(FB)"], "swap.dat")
    ngspice.run(text, run_dir, "swap")
    times, (ref, fb) = measure.read_wrdata(run_dir / "swap.dat", 2)
    errors = measure.phase_errors(measure.edges(times, ref, vdd / 2, "rise"),
                                  measure.edges(times, fb, vdd / 2, "rise"), period=loop.T_REF)
    start, final = errors[0], float(np.mean(errors[-4:]))

    # The direction is taken over eight REF cycles, not one. The transistor oscillator
    # still drifts about 3 ps a cycle after its free run, as much as the first correction.
    turned = np.sign(errors[TREND_CYCLES] - errors[0]) == -np.sign(start)
    corrected = abs(final) < 0.5 * abs(start) and turned
    return transistors, start, final, corrected


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default="build/swap")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run-ns", type=float, default=400)
    args = parser.parse_args()
    folder = pathlib.Path(args.dir)
    run_time = args.run_ns * 1e-9

    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        # The later steps carry more transistors, so they start first.
        futures = {pool.submit(swap_run, step, folder / f"step{step:02d}", run_time): step
                   for step in reversed(range(len(ORDER)))}
        for future in concurrent.futures.as_completed(futures):
            step = futures[future]
            try:
                results[step] = future.result()
            except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
                results[step] = (None, None, None, f"failed: {str(err).splitlines()[0]}")

    lines = [f"{'step':>4}  {'added':<18} {'start ps':>9} {'final ps':>9}  result"]
    failures = 0
    for step in range(len(ORDER)):
        _, start, final, corrected = results[step]
        added = "+".join(ORDER[step]) or "behavioural"
        if isinstance(corrected, str):
            verdict, failures = corrected, failures + 1
            lines.append(f"{step:>4}  {added:<18} {'-':>9} {'-':>9}  {verdict}")
            continue
        verdict = "corrects" if corrected else "does not correct"
        failures += not corrected
        lines.append(f"{step:>4}  {added:<18} {start * 1e12:9.1f} {final * 1e12:9.1f}  {verdict}")
    report = "\n".join(lines)
    print(report)
    (folder / "summary.txt").write_text(report + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
