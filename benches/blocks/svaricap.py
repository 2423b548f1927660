#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# svaricap.py  Kit svaricap tank transient over temperature
# ----------------------------------------------------------------------------
"""Run svaricap.sp at 27, 50, 75 and 125 C and print which transients finish.

    python3 benches/blocks/svaricap.py --dir build/svaricap
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402
import solver   # noqa: E402

TEMPERATURES = (27, 50, 75, 125)
STOP = 12e-9


def deck_text():
    circuit = (ROOT / "benches" / "blocks" / "svaricap.sp").read_text()
    circuit = circuit[:circuit.rindex(".end")]
    control = [".control", *solver.control_lines(STOP),
               "meas tran tfirst when v(tp)=v(tn) rise=20 td=4n",
               "meas tran tlast when v(tp)=v(tn) rise=40 td=4n",
               "let freq_ghz = 20/(tlast - tfirst)/1e9",
               'echo "svaricap_freq_ghz = $&freq_ghz"',
               ".endc", ".end", ""]
    return circuit + "\n".join(control)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default="build/svaricap")
    args = parser.parse_args()
    deck = deck_text()
    print(f"solver: {solver.describe()}")

    # The corner header pins its own temperature, so each run swaps the .temp line.
    finished = {}
    for temp in TEMPERATURES:
        run_dir = ngspice.prepare(pathlib.Path(args.dir) / f"t{temp}", "tt", ["bias", "coil"])
        header = run_dir / "header.spice"
        lines = [line for line in header.read_text().splitlines() if not line.startswith(".temp")]
        header.write_text("\n".join(lines + [f".temp {temp}", ""]))
        try:
            figures = ngspice.figures(ngspice.run(deck, run_dir, "svaricap"))
        except ngspice.SimulationError as err:
            finished[temp] = 0
            lines = str(err).splitlines()
            reason = next((line for line in lines if "Timestep too small" in line), lines[-1])
            print(f"svaricap at {temp} C: {reason.strip()}")
            print(f"svaricap_finished_{temp}c = 0")
            continue
        if "svaricap_freq_ghz" not in figures:
            finished[temp] = 0
            print(f"svaricap at {temp} C: no frequency measured")
        else:
            finished[temp] = 1
            print(f"svaricap_freq_{temp}c_ghz = {figures['svaricap_freq_ghz']:.4f}")
        print(f"svaricap_finished_{temp}c = {finished[temp]}")

    if not finished[TEMPERATURES[0]]:
        print("error: the svaricap tank did not run even at 27 C", file=sys.stderr)
        return 1
    running = [temp for temp in TEMPERATURES if finished[temp]]
    print(f"svaricap_highest_running_c = {max(running)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
