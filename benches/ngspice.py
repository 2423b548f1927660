# ----------------------------------------------------------------------------
# ngspice.py  Run one ngspice deck in a run folder
# ----------------------------------------------------------------------------
"""Run a plain ngspice deck at one corner.

A deck includes header.spice (models, temperature, supply) and cells.spice
(the leaf subcircuits) from its run folder. Under signoff both files are the
ones that signoff wrote ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); standalone they
are made here from the locked corner table and analog/.

    python3 benches/ngspice.py DECK --corner tt --cells pfd,cp --dir RUN
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import solver  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "pll.limits.toml"
BEHAVIOURAL = ROOT / "benches" / "fixtures" / "behavioural"

CELLS = ["bias", "refin", "pfd", "cp", "dac", "lpf", "vco", "coil", "cml_div2", "cml_div2_dc",
         "cml2cmos", "tspc_div4", "refdiv", "sarb", "lockwin", "wcomp", "outbuf"]


# When ngspice rejects a time point after d_cosim has already advanced Icarus,
# the shim reports the step back and carries on. A step back of femtoseconds
# moves no CLK75 decision, so reversals up to REVERSAL_LIMIT pass and are
# counted; a larger one fails the run.
COSIM_REVERSAL = re.compile(r"^Error: time reversal \(([-+\d.eE]+)->([-+\d.eE]+)\) in Icarus Shim VPI!$")
REVERSAL_LIMIT = 1e-12


class SimulationError(RuntimeError):
    pass


def cosim_reversals(text):
    """Count and largest size (s) of the d_cosim time reversals in a log."""
    sizes = [float(match.group(1)) - float(match.group(2))
             for match in map(COSIM_REVERSAL.search, text.splitlines()) if match]
    return len(sizes), max(sizes, default=0.0)


def check_reversals(text):
    """Print the reversal count and the largest; raise above REVERSAL_LIMIT."""
    count, largest = cosim_reversals(text)
    print(f"cosim_reversals = {count}")
    print(f"cosim_reversal_max_ps = {largest * 1e12:.4f}")
    if largest > REVERSAL_LIMIT:
        raise SimulationError(f"d_cosim stepped back by {largest * 1e12:.3f} ps, "
                              f"over the {REVERSAL_LIMIT * 1e12:.0f} ps allowed")


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = pathlib.Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"kit models not found under {models}")
    return models


def corner_table():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def corner_header(name, seed=1):
    corner = corner_table()[name]
    models = pdk_models() / "models"
    process = corner["process"]
    res = corner.get("res", "typ")
    cap = corner.get("cap", "typ")
    hbt = corner.get("hbt", "typ")
    lines = [
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = pdk_models() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             f"set xtrtol={solver.XTRTOL}"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    return "\n".join(lines) + "\n"


def cells_netlist(cells, behavioural=()):
    parts = []
    for cell in cells:
        folder = BEHAVIOURAL if cell in behavioural else ROOT / "analog"
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise SimulationError(f"cell {cell} has no schematic at {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def prepare(run_dir, corner="tt", cells=(), seed=1, behavioural=()):
    """Fill a run folder with .spiceinit, header.spice and cells.spice.

    Cells named in `behavioural` come from the bench fixtures instead of
    analog/ (the swap runs only; signoff always supplies the transistors)."""
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit())
    (run_dir / "solver.spice").write_text(solver.spice_lines())
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist and not behavioural:
        # signoff may already have written both files into this run folder
        for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
            target = run_dir / name
            if not (target.exists() and os.path.samefile(source, target)):
                shutil.copyfile(source, target)
    else:
        (run_dir / "header.spice").write_text(corner_header(corner, seed))
        (run_dir / "cells.spice").write_text(cells_netlist(cells, behavioural))
    return run_dir


def corner_vdd_temp(corner="tt"):
    """Supply and temperature of the run: signoff's when it runs us."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    entry = corner_table()[corner]
    return float(entry["vdd"]), float(entry["temp"])


def run(deck_text, run_dir, name="run", timeout=3600):
    """Run a deck in its folder; return the log. Any ngspice error raises."""
    run_dir = pathlib.Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True,
                              text=True, timeout=timeout,
                              env={**os.environ, "SPICE_ASCIIRAWFILE": "0"})
    except FileNotFoundError as err:
        raise SimulationError("ngspice is not installed") from err
    except subprocess.TimeoutExpired as err:
        raise SimulationError(f"{deck} ran over {timeout} s") from err
    text = proc.stdout + proc.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if not COSIM_REVERSAL.search(line) and re.search(r"^\s*(Error|ERROR)\b|fatal|doAnalyses: |simulation\(s\) aborted|"
                        r"Timestep too small|singular matrix|measure .* failed|source stepping failed|"
                        r"could not find|unknown subckt", line, re.IGNORECASE)]
    if proc.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or text[-2000:]
        raise SimulationError(f"ngspice failed on {deck} (exit {proc.returncode}):\n{detail}")
    return text


def figures(text):
    """Every 'name = number' line of a log, last value kept."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$",
                             text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--cells", default=",".join(CELLS))
    parser.add_argument("--dir", required=True)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()
    cells = [c for c in args.cells.split(",") if c]
    try:
        run_dir = prepare(args.dir, args.corner, cells, args.seed)
        text = run(pathlib.Path(args.deck).read_text(), run_dir,
                   pathlib.Path(args.deck).stem)
    except SimulationError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
