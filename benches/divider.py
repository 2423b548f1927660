#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# divider.py  Divider chain counted on the loaded tank
# ----------------------------------------------------------------------------
"""The loaded oscillator drives the whole divider chain to FB, with every
current from the bias cell, at both ends of the tuning range: band 7 at
0.85 V (top of the range, smallest tank swing) and band 0 at 0.25 V.

Prints count_errors over both points and the ratio at each. Each run stops
once FB has risen PERIODS + 1 times after SETTLE, or at TSTOP. Run by signoff
(bench divider) or alone:
    python3 benches/divider.py --corner slow --dir build/divider/slow
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure  # noqa: E402

# The count starts at the first FB rise after SETTLE. At 125 C the chain slips
# cycles while the tank builds up, and at fast its last FB period short of 32
# tank cycles ends at 12.55 ns in the band 7 run. Every period after that edge
# holds 32 cycles at the six crossing points.
RATIO   = 32
PERIODS = 4          # FB periods counted at each point
SETTLE  = 12e-9      # bias, tank and chain start-up
TSTOP   = SETTLE + (PERIODS + 1.5) * RATIO / 4.2e9

POINTS = {"top": (7, 0.85), "bottom": (0, 0.25)}

# FB levels of the early stop, as shares of the supply
FB_LOW  = 0.3
FB_HIGH = 0.7

# ngspice reports every stop as a paused analysis on the line after the
# stop, and the first report can repeat an old message from the operating
# point's gmin stepping. The run's own error check therefore passes a
# doAnalyses line right after a met stop and keeps every other pattern of
# ngspice.run.
STOP_MET = re.compile(r"^\s*\d+\s*: condition met: stop\b")
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|fatal|doAnalyses: |simulation\(s\) aborted|"
                     r"Timestep too small|singular matrix|measure .* failed|"
                     r"could not find|unknown subckt", re.IGNORECASE)

CELLS = ["bias", "vco", "coil", "outbuf", "cml_div2", "cml_div2_dc", "cml2cmos", "tspc_div4",
         "refin", "pfd", "lockwin"]


class DividerError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================

def point_deck(band, vctrl, vdd, data_file="point.dat"):
    lines = [f"* divider chain, band {band} at {vctrl:.2f} V",
             ".include header.spice", ".include cells.spice", solver.option_line(),
             "VDDA vdda 0 {vdd}",
             "VEN  en   0 {vdd}"]

    # band bits and control voltage
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"Vb{bit} b{bit}s 0 {level}", f"Rb{bit} b{bit}s b{bit} 1k"]
    lines += [f"Vct vcts 0 {vctrl:.3f}", "Rct vcts vc 5k"]

    # bias, oscillator and output buffer into the ADC load
    lines += [
        "Xbias vdda 0 en vdda ivco idiv1 idiv2 idiv3 ic2c ibuf vdda bias",
        "Xvco  vdda 0 en ivco vc b0 b1 b2 tp tn ct vco",
        "Xcoil tp tn ct 0 coil",
        "Xbuf  vdda 0 en ibuf tp tn op on outbuf",
        "Cwtp  tp 0 40f", "Cwtn tn 0 40f",
        "Cwop  op 0 50f", "Cwon on 0 50f",
        "Radcp op ap 20", "Cadcp ap 0 250f",
        "Radcn on an 20", "Cadcn an 0 250f",
    ]

    # chain to FB
    lines += [
        "Xdiv1 vdda 0 idiv1 tp tn d1p d1n cml_div2 k=2",
        "Xdiv2 vdda 0 idiv2 d1p d1n d2p d2n cml_div2_dc k=1",
        "Xdiv3 vdda 0 idiv3 d2p d2n d3p d3n cml_div2_dc k=0.5",
        "Xc2c  vdda 0 ic2c d3p d3n c2c cml2cmos",
        "Xdiv4 vdda 0 en c2c fb tspc_div4",
        "Cwd1p d1p 0 5f", "Cwd1n d1n 0 5f",
        "Cwd2p d2p 0 5f", "Cwd2n d2n 0 5f",
        "Cwd3p d3p 0 5f", "Cwd3n d3n 0 5f",
        "Cwc2c c2c 0 5f", "Cwfb fb 0 10f",
    ]

    # FB loads, REF held low
    lines += [
        "Vref refs 0 0", "Rref refs ref 50", "Cwref ref 0 10f",
        "Xrefin vdda 0 ref refi refin", "Cwrefi refi 0 10f",
        "Xpfd  vdda 0 vdda refi fb up upb dn dnb pfd",
        "Xlock vdda 0 refi fb up dn inwin refok lockwin",
        "Cwup up 0 10f", "Cwdn dn 0 10f", "Cwupb upb 0 5f", "Cwdnb dnb 0 5f",
    ]

    # The tank starts from a current pulse of about 100 fC, because an .ic
    # across the coil leaves the operating point without a solution at cold_slow.
    lines.append("Istart tn tp pwl(0 0 10p 2m 50p 2m 60p 0)")

    # At -40 C the operating point of band 0 fails through gmin stepping,
    # source stepping and the transient op. A 1 Tohm shunt on every node, the
    # size of gmin, lets it converge.
    lines.append(".option rshunt=1e12")

    lines += [".control", *stop_lines(vdd), f"wrdata {data_file} v(tp) v(tn) v(fb)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def stop_lines(vdd, settle=SETTLE, periods=PERIODS, tstop=TSTOP):
    """Transient that pauses at `settle` and then once per FB period, and ends
    after the last FB rise that fb_count reads.

    A rise is only taken once FB has fallen below FB_LOW and risen above
    FB_HIGH, so the loop never ends the run before fb_count's own edges at
    VDD/2. Every resume is skipped once the run has reached `tstop`, because
    resume on a finished run starts it again. The stop at `settle` puts a
    time point there, so later steps shift and FB edges move by about 0.1 ps
    against a run without stops."""
    tran, = [line for line in solver.control_lines(tstop) if line.startswith("tran")]
    setup = [line for line in solver.control_lines(tstop) if not line.startswith("tran")]
    done = f"time[length(time) - 1] ge {tstop * (1 - 1e-6):.6e}"
    return [*setup,
            f"stop when time > {settle:.4e}",
            tran,
            f"repeat {periods + 1}",
            "  delete all",
            f"  if {done}",
            "    break",
            "  end",
            f"  stop when v(fb) < {FB_LOW * vdd:.4f}",
            "  resume",
            "  delete all",
            f"  if {done}",
            "    break",
            "  end",
            f"  stop when v(fb) > {FB_HIGH * vdd:.4f}",
            "  resume",
            "end",
            "delete all"]


# ============================================================================
# Measurements
# ============================================================================

def fb_count(time, tank, fb, vdd, settle=SETTLE, periods=PERIODS, ratio=RATIO):
    """Count errors and ratio of one point over `periods` FB periods after `settle`.

    A period counts as an error when it does not hold exactly `ratio` tank
    cycles, and every period missing from the run counts as one too. Raises
    when FB has no rising edge after `settle`."""
    if not isinstance(periods, int) or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, got {periods!r}")
    try:
        fb_rises = measure.edges(time, fb, vdd / 2, "rise")
    except ValueError:
        fb_rises = []
    fb_rises = [edge for edge in fb_rises if edge >= settle]
    if not fb_rises:
        raise DividerError("no FB edge after the start-up")
    tank_rises = measure.edges(time, tank, 0.0, "rise")
    window = fb_rises[:periods + 1]
    if len(window) < 2:
        return periods, float("nan")
    counts = measure.cycle_counts(window, tank_rises)
    errors = measure.count_errors(counts, ratio) + periods - len(counts)
    return errors, float(sum(counts)) / len(counts)


def failures(log):
    """Error lines of a log, less the report that follows each met stop."""
    bad, after_stop = [], False
    for line in log.splitlines():
        if not line.strip():
            continue
        if FAILURE.search(line) and not (after_stop and line.startswith("doAnalyses: ")):
            bad.append(line)
        after_stop = bool(STOP_MET.search(line))
    return bad


def run_deck(text, run_dir, name, timeout=3600):
    """ngspice.run with the report of each met stop allowed."""
    deck = run_dir / f"{name}.sp"
    deck.write_text(text)
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True,
                              text=True, timeout=timeout,
                              env={**os.environ, "SPICE_ASCIIRAWFILE": "0"})
    except FileNotFoundError as err:
        raise ngspice.SimulationError("ngspice is not installed") from err
    except subprocess.TimeoutExpired as err:
        raise ngspice.SimulationError(f"{deck} ran over {timeout} s") from err
    log = proc.stdout + proc.stderr
    (run_dir / f"{name}.log").write_text(log)
    bad = failures(log)
    if proc.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or log[-2000:]
        raise ngspice.SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{detail}")
    return log


def run_point(run_dir, name, band, vctrl, vdd):
    data = f"point_{name}.dat"
    run_deck(point_deck(band, vctrl, vdd, data), run_dir, f"divider_{name}")
    time, (tp, tn, fb) = measure.read_wrdata(run_dir / data, 3)
    try:
        return fb_count(time, tp - tn, fb, vdd)
    except DividerError as err:
        raise DividerError(f"band {band} at {vctrl:.2f} V: {err}") from None


# ============================================================================
# Bench
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/divider"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    vdd, temp = ngspice.corner_vdd_temp(args.corner)
    print(f"solver: {solver.describe()}")
    print(f"supply {vdd:.2f} V, {temp:g} C, {PERIODS} FB periods a point")

    total = 0
    try:
        for name, (band, vctrl) in POINTS.items():
            errors, ratio = run_point(run_dir, name, band, vctrl, vdd)
            print(f"count_errors_{name} = {errors}")
            print(f"ratio_{name} = {ratio:.4f}")
            total += errors
    except (DividerError, ngspice.SimulationError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print(f"count_errors = {total}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
