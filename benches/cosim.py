# ----------------------------------------------------------------------------
# cosim.py  Build the trim logic for ngspice d_cosim
# ----------------------------------------------------------------------------
"""Compile rtl/trim_cosim.sv with Icarus into a run folder for d_cosim.

A deck names the result by its bare file name (sim_args=["trim_cosim.vvp"]),
because ngspice runs in the run folder.

    python3 benches/cosim.py --dir RUN [--corner tt] [--deck benches/blocks/trim_cosim.sp]
"""
import argparse
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "trim_cosim.sv", ROOT / "rtl" / "trim.sv",
           ROOT / "rtl" / "reset_sync.sv"]
IMAGE = "trim_cosim.vvp"


def library():
    """ngspice's code-model folder, beside the installed ngspice binary."""
    binary = shutil.which("ngspice")
    if binary is None:
        raise ngspice.SimulationError("ngspice is not installed")
    folder = pathlib.Path(binary).resolve().parent.parent / "lib" / "ngspice"
    if not (folder / "ivlng.so").is_file() or not (folder / "ivlng.vpi").is_file():
        raise ngspice.SimulationError(f"ivlng.so or ivlng.vpi is missing from {folder}")
    return folder


def build(run_dir, sources=SOURCES):
    """Compile the wrapper into run_dir and return the compiled file's path."""
    run_dir = pathlib.Path(run_dir)
    if shutil.which("iverilog") is None:
        raise ngspice.SimulationError("iverilog is not installed")
    for source in sources:
        if not pathlib.Path(source).is_file():
            raise ngspice.SimulationError(f"RTL source {source} is missing")
    library()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / IMAGE
    image.unlink(missing_ok=True)
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if proc.returncode != 0 or not image.is_file():
        raise ngspice.SimulationError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
    return image


def run_deck(deck, run_dir, corner="tt", timeout=3600):
    """Prepare run_dir, build the logic into it and run the deck; return the log."""
    run_dir = ngspice.prepare(run_dir, corner, cells=())
    build(run_dir)
    deck = pathlib.Path(deck)
    text = ngspice.run(deck.read_text(), run_dir, deck.stem, timeout)
    if "mismatched XSPICE/co-simulator" in text:
        raise ngspice.SimulationError(f"d_cosim ports do not match {IMAGE}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "blocks" / "trim_cosim.sp"))
    args = parser.parse_args()
    try:
        text = run_deck(args.deck, args.dir, args.corner)
    except ngspice.SimulationError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
