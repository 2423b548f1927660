#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# zero_skew.py  Pump charge at zero skew over the control window
# ----------------------------------------------------------------------------
"""Net pump charge per REF cycle at zero skew, every DAC code, at several
VCTRL values, from the lock bench's zero-skew deck.

    python3 benches/zero_skew.py --corner slow --dir build/zero_skew
"""
import argparse
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock     # noqa: E402
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure  # noqa: E402

CELLS = ["bias", "refin", "pfd", "cp", "dac", "lpf"]
VCTRL = (0.35, 0.48, 0.75)
MIDDLE_CODE = 8


def code_charges(run_dir, t_code, filt):
    """Charge per cycle of each code, skipping the cycle where the DAC settles."""
    times, (zero, vcp, vctrl) = measure.read_wrdata(pathlib.Path(run_dir) / "zero.dat", 3)
    charge = filt.c1 * zero + filt.c2 * vcp + (filt.c3 + lock.VARACTOR_STAND_IN) * vctrl
    charges = []
    for code in range(16):
        start = lock.LEAD_IN + code * t_code + 1.5 * loop.T_REF
        stop = lock.LEAD_IN + (code + 1) * t_code - 0.5 * loop.T_REF
        cycles = (stop - start) / loop.T_REF
        charges.append((np.interp(stop, times, charge) - np.interp(start, times, charge)) / cycles)
    return np.array(charges)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", default="build/zero_skew")
    parser.add_argument("--vctrl", type=float, nargs="+", default=VCTRL)
    args = parser.parse_args()

    for vctrl in args.vctrl:
        started = time.monotonic()
        mv = round(vctrl * 1000)
        try:
            run_dir = ngspice.prepare(pathlib.Path(args.dir) / args.corner / str(mv),
                                      args.corner, CELLS)
            filt = loop.fitted_filter(run_dir)
            advance = loop.pin_skew(run_dir, solver.EDGE)
            text, t_code = lock.zero_skew_deck(vctrl, fb_advance=advance)
            ngspice.run(text, run_dir, "zero")
            charges = code_charges(run_dir, t_code, filt)
        except (ngspice.SimulationError, loop.BenchError, ValueError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 1

        print(f"charges_fc_{mv} = " + " ".join(f"{q * 1e15:.2f}" for q in charges))
        print(f"charge_code8_fc_{mv} = {charges[MIDDLE_CODE] * 1e15:.3f}")
        try:
            print(f"zero_skew_code_{mv} = {measure.zero_skew_code(charges)}")
        except ValueError as err:
            print(f"zero_skew_code_{mv} = none ({err})")
        print(f"wall_s_{mv} = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
