#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sarb.py  Arbiter input offset at one corner and sample
# ----------------------------------------------------------------------------
"""Arbiter input offset at one corner and mismatch sample.

    python3 benches/sarb.py --corner tt --seed 3 --dir build/sarb/tt/3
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
DECK = ROOT / "benches" / "blocks" / "sarb_offset.sp"
CELLS = ["sarb"]
BRACKET_PS = 12.0


def mismatch_header(corner, seed):
    """The corner's header with the kit's mismatch models for lv devices."""
    process = ngspice.corner_table()[corner]["process"]
    header = ngspice.corner_header(corner, seed)
    plain = f"cornerMOSlv.lib mos_{process}\n"
    if plain not in header:
        raise ngspice.SimulationError(f"no lv model line for {process} in the corner header")
    return header.replace(plain, f"cornerMOSlv.lib mos_{process}_mismatch\n")


def offset_ps(text):
    """The bisected offset of a log; raises unless the bracket held."""
    figures = ngspice.figures(text)
    if figures.get("bracket_ok") != 1.0:
        raise ValueError("the arbiter did not decide both ends of the skew bracket its own way")
    value = figures.get("offset_ps", math.nan)
    if not math.isfinite(value):
        raise ValueError("the deck printed no offset")
    if abs(value) >= BRACKET_PS:
        raise ValueError(f"offset {value:.2f} ps lies on the edge of the +-{BRACKET_PS:.0f} ps bracket")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/sarb"))
    parser.add_argument("--seed", type=int, default=None,
                        help="mismatch sample when run alone (none: nominal devices)")
    args = parser.parse_args()
    started = time.time()

    run_dir = ngspice.prepare(args.dir, args.corner, CELLS, args.seed or 1)
    if args.seed is not None and not os.environ.get("SIGNOFF_HEADER"):
        (run_dir / "header.spice").write_text(mismatch_header(args.corner, args.seed))
    print(f"solver: method {solver.METHOD}, xtrtol {solver.XTRTOL}, "
          f"step and maximum step {solver.BLOCK_STEPS['arbiter_step'] * 1e12:.2f} ps")

    text = ngspice.run(DECK.read_text(), run_dir, "sarb_offset")
    print(f"offset_ps = {offset_ps(text):.3f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as err:
        print(f"sarb: {err}", file=sys.stderr)
        sys.exit(1)
