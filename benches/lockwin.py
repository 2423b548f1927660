#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lockwin.py  REFOK with REF running and FB leading
# ----------------------------------------------------------------------------
"""REFOK with REF running while FB leads by steady steps, in the chip's loads.

    python3 benches/lockwin.py --corner fast --dir build/lockwin/fast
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
from model import measure  # noqa: E402

CELLS = ["bias", "refin", "pfd", "cp", "dac", "lpf", "cml2cmos", "tspc_div4", "refdiv",
         "sarb", "lockwin"]
INSTANCES = ("xbias", "xrefin", "xpfd", "xcp", "xdac", "xlpf", "xc2c", "xdiv4", "xrefdiv",
             "xsarb", "xlock")
UNUSED_CURRENTS = ("I_VCO", "I_DIV1", "I_DIV2", "I_DIV3", "I_BUF", "I_CMP")

T_REF = loop.T_REF
VCP = 0.55
CODE = 8
EDGE = 100e-12
SOURCE_OHM = 50
STDCELL = "{root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ---- CML clock of tspc_div4
CLOCK = T_REF / 4
CML_SWING = 0.5
CML_OHM = 1e3

# ---- FB leads
LEADS = (150e-12, 200e-12, 250e-12, 300e-12)
HELD_CYCLES = 4
LEAD_IN = 3
LEAD_TOLERANCE = 2e-12
PROBE_REF = 10e-9
PROBE_STOP = PROBE_REF + 1e-9

# Fine points from 350 ps ahead of each REF source edge, which covers the FB
# edge at the longest lead, to 800 ps after it, past the PFD reset and the
# count clear. Against 2 ps points from -500 to 1000 ps and a 10 ps coarse
# step, the lowest REFOK moved by 0.11 % of VDD at fast, 1.26 V, 125 C.
SETTING = solver.EdgeSetting("lockwin", spacing=5e-12, coarse=20e-12, start=-350e-12,
                             stop=800e-12, rshunt=1e12)

VECTORS = ["v(REFI)", "v(FB)", "v(UP)", "v(REFOK)", "v(xlock.count)"]


class BenchError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================

def top_level_lines(instances=INSTANCES, path=loop.PLL):
    """Instance lines of analog/pll.spice for `instances`, and its wire
    capacitors on their nets, with VDD on vdda and VSS on ground."""
    kept, wires, nets = [], [], set()
    for line in pathlib.Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        ports = ["vdda" if word == "VDD" else "0" if word == "VSS" else word
                 for word in words]
        if words[0].lower() in instances:
            kept.append(" ".join(ports))
            nets.update(word for word in words[1:-1] if "=" not in word)
        elif words[0].startswith("CW"):
            wires.append((words[1], " ".join(ports)))
    missing = set(instances) - {line.split()[0].lower() for line in kept}
    if missing:
        raise BenchError(f"{path} has no instance {', '.join(sorted(missing))}")
    return kept + [line for net, line in wires if net in nets]


def ref_source(rises):
    """PWL REF source with `EDGE` ramps centred on each rise time and a fall
    half a period later."""
    points = ["0 0"]
    for rise in rises:
        for centre, low, high in ((rise, "0", "{vdd}"), (rise + T_REF / 2, "{vdd}", "0")):
            points += [f"{centre - EDGE / 2:.6e} {low}", f"{centre + EDGE / 2:.6e} {high}"]
    return f"Vref refsrc 0 pwl({' '.join(points)})"


def deck(ref_rises, stop, fine=None, data_file="lockwin.dat"):
    stdcell = STDCELL.format(root=ngspice.pdk_models().parents[2])
    if not pathlib.Path(stdcell).is_file():
        raise BenchError(f"the kit's standard cells are not at {stdcell}")
    lines = ["* REFOK with FB leading", ".include header.spice", ".include cells.spice",
             f".include {stdcell}", SETTING.option_line(), "",
             "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}"]

    # enables and code
    for name in ("EN_BIAS", "EN_PFD", "EN_CP", "EN_DIV"):
        lines += [f"V{name} {name}_src 0 {{vdd}}", f"R{name} {name}_src {name} 1k"]
    for bit in range(4):
        level = "{vdd}" if CODE >> bit & 1 else "0"
        lines += [f"VD{bit} D{bit}_src 0 {level}", f"RD{bit} D{bit}_src D{bit} 1k"]

    # REF through the kit's buffer
    lines += [ref_source(ref_rises), f"Rref refsrc refa {SOURCE_OHM}",
              "Xbref REF refa vddl 0 sg13g2_buf_4"]

    # CML clock into cml2cmos, a sharpened sine at the level and swing of
    # cml_div2_dc's outputs
    phase = f"6.283185307*time/{CLOCK:.6e}"
    for node, sign in (("D3P", "-"), ("D3N", "+")):
        lines += [f"B{node} {node}_src 0 v = {{vdd}} - {CML_SWING / 2} {sign} "
                  f"{CML_SWING / 2}*tanh(3*sin({phase}))",
                  f"R{node} {node}_src {node} {CML_OHM:.0f}"]

    # blocks and wires as in the top level
    lines += top_level_lines()
    lines += [f"R{name} {name} vdda 30k" for name in UNUSED_CURRENTS]

    # synchroniser and reset gates of the logic
    lines += ["CINWIN INWIN 0 5f", "CREFOK REFOK 0 5f"]

    # operating point and fine points
    lines += [f".ic v(VCP)={VCP} v(VCTRL)={VCP} v(xlpf.zero)={VCP}", *loop.bias_lines("xbias")]
    lines += SETTING.edge_lines(ref_rises if fine is None else fine)

    control = [".control", *SETTING.control_lines(stop),
               f"wrdata {data_file} " + " ".join(VECTORS), ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def waves(run_dir, name, ref_rises, stop, fine=None):
    ngspice.run(deck(ref_rises, stop, fine, f"{name}.dat"), run_dir, name)
    times, vectors = measure.read_wrdata(pathlib.Path(run_dir) / f"{name}.dat", len(VECTORS))
    return times, dict(zip(("refi", "fb", "up", "refok", "count"), vectors))


# ============================================================================
# Placement and figures
# ============================================================================

def lead_schedule(leads=LEADS, held=HELD_CYCLES, lead_in=LEAD_IN):
    """Target lead of every REF cycle: the lead-in at the first lead, then
    `held` cycles at each lead, and one more at the last to end the run."""
    return [leads[0]] * lead_in + [lead for lead in leads for _ in range(held)] + [leads[-1]]


def placed_rises(fb_edge, ref_delay, schedule):
    """REF source rises that put each REFI edge `lead` after its FB edge."""
    return [fb_edge + cycle * T_REF + lead - ref_delay for cycle, lead in enumerate(schedule)]


def probe(run_dir, vdd):
    """The FB edge in the REF period before PROBE_REF, and the REF source to
    REFI delay. Fine points cover that whole period, so that both edges are
    read as in the run that they place."""
    span = SETTING.stop - SETTING.start
    fine = [PROBE_REF - T_REF - SETTING.start + k * span
            for k in range(int(np.ceil(T_REF / span)) + 1)]
    times, wave = waves(run_dir, "probe", [PROBE_REF], PROBE_STOP, fine)
    fb = measure.edges(times, wave["fb"], vdd / 2, "rise")
    fb = fb[(fb >= PROBE_REF - T_REF) & (fb < PROBE_REF)]
    if fb.size != 1:
        raise BenchError(f"tspc_div4 gave {fb.size} FB rises in the REF period before "
                         f"{PROBE_REF * 1e9:.1f} ns, not 1")
    refi = measure.edges(times, wave["refi"], vdd / 2, "rise")
    if refi.size != 1:
        raise BenchError(f"the probe run gave {refi.size} REFI rises, not 1")
    return float(fb[0]), float(refi[0] - PROBE_REF)


def figures(times, wave, vdd, schedule, lead_in=LEAD_IN):
    """REFOK's lowest level over the held cycles, from the first held REFI
    rise to the last REFI rise, and the leads at the pins."""
    refi = measure.edges(times, wave["refi"], vdd / 2, "rise")
    fb = measure.edges(times, wave["fb"], vdd / 2, "rise")
    if refi.size != len(schedule):
        raise BenchError(f"{refi.size} REFI rises where the schedule has {len(schedule)}")
    leads = -measure.phase_errors(refi, fb, period=T_REF)
    off = np.flatnonzero(np.abs(leads - np.asarray(schedule)) > LEAD_TOLERANCE)
    if off.size:
        cycle = off[0]
        raise BenchError(f"cycle {cycle} leads by {leads[cycle] * 1e12:.1f} ps against "
                         f"{schedule[cycle] * 1e12:.0f} ps placed")

    held = (times >= refi[lead_in]) & (times <= refi[-1])
    lowest = float(np.min(wave["refok"][held]))
    peaks = [float(np.max(wave["up"][(times >= edge) & (times < edge + T_REF / 2)]))
             for edge in refi[lead_in:-1]]
    return {"refok_min_pct": 100 * lowest / vdd, "refok_min_v": lowest,
            "up_peak_min_v": min(peaks), "count_max_v": float(np.max(wave["count"][held])),
            "lead_min_ps": float(np.min(leads[lead_in:-1])) * 1e12,
            "lead_max_ps": float(np.max(leads[lead_in:-1])) * 1e12}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/lockwin"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    vdd, temp = ngspice.corner_vdd_temp(args.corner)
    print(f"solver: {SETTING.describe()}")
    print(f"supply {vdd:.2f} V, {temp:.0f} C")
    loop.hold_bias(run_dir)

    fb_edge, ref_delay = probe(run_dir, vdd)
    print(f"ref_delay_ps = {ref_delay * 1e12:.1f}")
    schedule = lead_schedule()
    rises = placed_rises(fb_edge, ref_delay, schedule)
    times, wave = waves(run_dir, "lockwin", rises, rises[-1] + 1.5e-9)
    for name, value in figures(times, wave, vdd, schedule).items():
        print(f"{name} = {value:.3f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, loop.BenchError, BenchError, ValueError) as err:
        print(f"lockwin: {err}", file=sys.stderr)
        sys.exit(1)
