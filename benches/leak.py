#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leak.py  Leakage into the filter at the lock voltage
# ----------------------------------------------------------------------------
"""Leakage into the loop filter at the lock voltage.

The band search simulates only the tuning points that decide it, and the
leakage run ends a few cycles after the last one averaged.

    python3 benches/leak.py --corner slow --dir build/leak/slow
"""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure, search  # noqa: E402

ICP = 150e-6
CODE = 8
SETTLE = 16e-9
CYCLES = 200
SPARE = 5            # cycles run past the last one averaged
VOLTAGES = (0.25, 0.45, 0.65, 0.85)
PARTS = ("vco", "pump", "wcomp", "lpf_vcp", "lpf_vctrl")
CELLS = ["bias", "cp", "dac", "lpf", "vco", "coil", "cml_div2", "outbuf", "wcomp"]


# ============================================================================
# Band search
# ============================================================================

def find_lock_point(run_dir):
    """Band and lock voltage, each tuning point simulated only when the search
    needs it (search.point_search)."""
    result = search.point_search(
        VOLTAGES, lambda band, index: loop.tuning_point(run_dir, band, VOLTAGES[index]),
        target=loop.F_TARGET)
    if result.search_failed:
        raise loop.BenchError(f"band search failed, bands visited {result.visited}")
    return result.band, result.lock_voltage, result.visited


# ============================================================================
# Leakage run
# ============================================================================

def leak_deck(band, vctrl):
    stop = SETTLE + (CYCLES + SPARE) / loop.F_TARGET
    body = [f".include {loop.FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
            "Ven ensrc 0 {vdd}", "Ren ensrc en 1k",
            "Vlow lowsrc 0 0", "Vhigh highsrc 0 {vdd}",
            "Xbias vdda 0 en icp ivco idiv1 idiv2 idiv3 ic2c ibuf icmp bias"]
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        body += [f"Vb{bit} b{bit}src 0 {level}", f"Rb{bit} b{bit}src b{bit} 1k"]
    for bit in range(4):
        level = "{vdd}" if CODE >> bit & 1 else "0"
        body += [f"Vd{bit} d{bit}src 0 {level}", f"Rd{bit} d{bit}src d{bit} 1k"]
    for part in PARTS:
        body.append(f"Vhold_{part} hold_{part} 0 {vctrl:.4f}")
    body += [
        # oscillator with its loads
        "Xvco  vdda 0 en ivco hold_vco b0 b1 b2 tp tn ct vco",
        "Xcoil tp tn ct 0 coil",
        "Xbuf  vdda 0 en ibuf tp tn outp outn outbuf",
        "Xdiv1 vdda 0 idiv1 tp tn d1p d1n cml_div2 k=2",
        "Cwtp  tp 0 40f", "Cwtn tn 0 40f", "Cwd1p d1p 0 5f", "Cwd1n d1n 0 5f",
        "Cwop  outp 0 50f", "Cwon outn 0 50f",
        "Radcp outp adcp 20", "Cadcp adcp 0 250f",
        "Radcn outn adcn 20", "Cadcn adcn 0 250f",
        ".ic v(tp)=0.75 v(tn)=0.65",

        # pump and DAC with UP and DN off
        "Rup lowsrc up 1k", "Rupb highsrc upb 1k", "Rdn lowsrc dn 1k", "Rdnb highsrc dnb 1k",
        "Xcp  vdda 0 en icp up upb dn dnb pup vbp hold_pump cp",
        "Xdac vdda 0 vbp d0 d1 d2 d3 pup dac",

        # comparator input and the filter's own parts
        "Xwcomp vdda 0 en icmp hold_wcomp whi wlo wcomp",
        "Xlpf 0 hold_lpf_vcp hold_lpf_vctrl lpf",
        "Rcmp_whi whi 0 1G", "Rcmp_wlo wlo 0 1G"]
    vectors = ["v(tp)", "v(tn)"] + [f"i(Vhold_{part})" for part in PARTS]
    return loop.deck(f"leakage into the filter, band {band} at {vctrl:.4f} V", body, stop,
                     vectors, "leak.dat"), len(vectors)


def leaks(run_dir, band, vctrl):
    """Mean current of each part into the filter over CYCLES whole cycles."""
    text, count = leak_deck(band, vctrl)
    ngspice.run(text, run_dir, "leak")
    times, waves = measure.read_wrdata(pathlib.Path(run_dir) / "leak.dat", count)
    rises = measure.edges(times, waves[0] - waves[1], 0.0, "rise")
    rises = rises[rises > SETTLE]
    if len(rises) < CYCLES + 1:
        raise loop.BenchError(f"only {len(rises)} oscillator cycles after {SETTLE * 1e9:.0f} ns")
    start, stop = rises[0], rises[CYCLES]
    # A source's current flows from its positive node through it, so a part
    # that pushes charge into the held node reads positive.
    return {part: measure.mean_current(times, current, start, stop)
            for part, current in zip(PARTS, waves[2:])}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/leak"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(pathlib.Path(args.dir), args.corner, CELLS)
    print(f"solver: {solver.describe()}")

    band, lock_voltage, _ = find_lock_point(run_dir)
    print(f"band = {band}")
    print(f"search_vctrl_v = {lock_voltage:.4f}")
    found = leaks(run_dir, band, lock_voltage)
    for part, current in found.items():
        print(f"leak_{part}_na = {current * 1e9:.4f}")
    total = float(np.sum(list(found.values())))
    print(f"leak_error_ps = {measure.explained_error(total / loop.F_REF, ICP) * 1e12:.2f}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"leak_total_na = {total * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"leak: {err}", file=sys.stderr)
        sys.exit(1)
