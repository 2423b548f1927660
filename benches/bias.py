#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias.py  Bias start-up and output currents at one corner
# ----------------------------------------------------------------------------
"""Runs benches/blocks/bias.sp (EN stepped at full VDD, dropped for 100 ns and
raised again, then a VDD ramp) and prints the least and largest output current,
the start time and the reference voltage. A cell that does not start prints no
figure and fails.

    python3 benches/bias.py --corner slow --dir build/bias/slow
"""
import argparse
import math
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import solver   # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "blocks" / "bias.sp"
CELLS = ["bias"]
FIGURES = ("i_out_min_ua", "i_out_max_ua", "start_ns", "ramp_start_ns", "idd_total_ua",
           "vref_mv")

# A cell in its zero-current state reads picoamps. The deck refuses such a
# run itself, and the same floor is held here on what it printed.
DEAD_UA = 1.0


def checked(found):
    """The bench's figures, refused when one is missing or the cell is dead."""
    missing = [name for name in FIGURES + ("ramp_out_ua",)
               if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise ValueError(f"the deck printed no {', '.join(missing)}")
    least = min(found["i_out_min_ua"], found["ramp_out_ua"])
    if not least >= DEAD_UA:
        raise ValueError(f"the bias did not start (an output settles at {least:.3g} uA, "
                         f"under {DEAD_UA:g} uA)")
    return {name: found[name] for name in FIGURES}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/bias"))
    args = parser.parse_args()
    started = time.time()

    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    print(f"solver: method {solver.METHOD}, step and maximum step "
          f"{solver.BLOCK_STEPS['ramp_step'] * 1e9:.2f} ns")
    found = checked(ngspice.figures(ngspice.run(DECK.read_text(), run_dir, "bias")))
    for name, value in found.items():
        print(f"{name} = {value:.3f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as err:
        print(f"bias: {err}", file=sys.stderr)
        sys.exit(1)
