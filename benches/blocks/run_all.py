#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_all.py  Every block bench at one corner
# ----------------------------------------------------------------------------
"""Runs each deck of benches/blocks at one corner, a run folder a deck, and
prints the figures each one printed. A deck that fails is reported and makes
the exit status non-zero.

    python3 benches/blocks/run_all.py --corner slow --dir build/blocks [--decks divider]
"""
import argparse
import concurrent.futures
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim    # noqa: E402
import ngspice  # noqa: E402

DECKS = {
    "bias":       ["bias"],
    "wcomp":      ["bias", "wcomp"],
    "pfd":        ["refin", "pfd"],
    "refdiv":     ["refdiv"],
    "lockwin":    ["pfd", "lockwin"],
    "sarb":       ["sarb"],
    "cp":         ["bias", "cp", "dac"],
    "lpf":        ["lpf"],
    "vco":        ["bias", "vco", "coil", "outbuf", "cml_div2"],
    "divider":    ["bias", "vco", "coil", "outbuf", "cml_div2", "cml_div2_dc", "cml2cmos", "tspc_div4",
                   "refin", "pfd", "lockwin"],
    "trim_cosim": [],
}


def run_one(name, cells, corner, folder):
    run_dir = ngspice.prepare(folder / name, corner, cells)
    if name == "trim_cosim":
        cosim.build(run_dir)
    deck = ROOT / "benches" / "blocks" / f"{name}.sp"
    return ngspice.figures(ngspice.run(deck.read_text(), run_dir, name))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="build/blocks")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--decks", default=",".join(DECKS),
                        help="comma-separated deck names, for a partial run while designing")
    args = parser.parse_args()
    folder = pathlib.Path(args.dir) / args.corner
    decks = [name for name in args.decks.split(",") if name]
    if not decks or any(name not in DECKS for name in decks):
        print(f"error: decks must be among {', '.join(DECKS)}", file=sys.stderr)
        return 2

    failed = 0
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(run_one, name, cells, args.corner, folder): name
                   for name, cells in DECKS.items() if name in decks}
        results = {}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except ngspice.SimulationError as err:
                results[name] = err
    for name in decks:
        result = results[name]
        if isinstance(result, Exception):
            failed += 1
            print(f"{name}: FAILED: {str(result).splitlines()[0]}")
            continue
        for key, value in result.items():
            print(f"{name}.{key} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
