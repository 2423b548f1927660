#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump_gain.py  The pump's charge per unit skew near its zero, in the loop
# ----------------------------------------------------------------------------
"""The pump's in-loop gain: its net charge a reference cycle against the skew
at the PFD's pins, near the skew at which that charge is zero.

    python3 benches/pump_gain.py --corner tt --vcp 0.55 --code 8 --dir build/pump_gain/tt

Bias, refin, PFD, pump, DAC, cml2cmos, tspc_div4, refdiv, arbiter and lockwin
take their instance lines and wires from analog/pll.spice. REF enters the
port from the kit's sg13g2_buf_4 through 50 ohm with 100 ps edges, FB is
tspc_div4's own output on the CML clock of cml_div2_dc, and a source holds
VCP, so that the charge of a cycle is the integral of that source's current.
The skew (FB pin edge less REFI pin edge, positive with REF leading) steps
from cycle pair to cycle pair. The zero comes from a coarse run, the gain
from a fine run around it: a straight line through the fine points within
FIT_SPAN of the zero. The same fine run reads the arbiter's decision at
every skew, so it gives the skew at which ARB turns.
"""
import argparse
import os
import pathlib
import sys
import time
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lockwin  # noqa: E402
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure  # noqa: E402

CELLS = ["bias", "refin", "pfd", "cp", "dac", "cml2cmos", "tspc_div4", "refdiv", "sarb",
         "lockwin"]
INSTANCES = ("xbias", "xrefin", "xpfd", "xcp", "xdac", "xc2c", "xdiv4", "xrefdiv", "xsarb",
             "xlock")
UNUSED_CURRENTS = ("I_VCO", "I_DIV1", "I_DIV2", "I_DIV3", "I_BUF", "I_CMP")

T_REF = loop.T_REF
# refdiv arms the arbiter on every other REF cycle, and the pump's charge
# differs by up to 0.8 fC between the armed and the idle cycle at one skew, so
# each skew holds for a pair of cycles and its charge is the pair's mean. From
# the operating point, the charge of a cycle at one skew holds within 0.03 fC
# from the tenth cycle at tt and slow; the lead-in runs at the coarse step.
HELD = 2                 # REF cycles at each skew, one CLK75 period
LEAD_IN = 10             # REF cycles at the first skew before any is read
COARSE = np.arange(-75e-12, 75.1e-12, 25e-12)
FINE_STEP = 5e-12
FINE_HALF = 20e-12
FIT_SPAN = 15e-12        # the gain is the slope within this skew of the zero
RECENTRE = 8e-12         # a fine run whose zero lies further off its centre is run again
SKEW_TOLERANCE = 2e-12   # placed against measured skew at the pins, after the shift
SHIFT_LIMIT = 30e-12     # one shift of every skew read against the placed one
GAIN_RANGE = (50e-6, 800e-6)
SETTLE_RUNS = 3          # fine runs allowed to find the settled code

# Fine points from 200 ps ahead of each REF source edge, which holds the
# divider's clock edge ahead of FB at the widest skew, to 700 ps after it,
# past the reset pulse, the pump's tail and the arbiter's decision.
SETTING = solver.EdgeSetting("pump_gain", spacing=5e-12, coarse=20e-12, start=-200e-12,
                             stop=700e-12, rshunt=1e12)

VECTORS = ["v(REFI)", "v(FB)", "i(Vvcp)", "v(ARB)", "v(CLK75)"]


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gain:
    code: int
    vcp: float
    skews: np.ndarray        # skews at the pins of the fine run (s)
    charges: np.ndarray      # net charge into VCP of each (C)
    zero: float              # skew of zero charge (s)
    gain: float              # charge per unit skew within FIT_SPAN of the zero (A)
    arbiter_zero: float      # skew at which ARB turns (s), nan when it does not turn
    arbiter_span: tuple      # last DN-first and first UP-first skew (s), () when it does not turn


# ============================================================================
# Deck
# ============================================================================

def deck(vcp, code, ref_rises, stop, fine=None, data_file="gain.dat"):
    stdcell = lockwin.STDCELL.format(root=ngspice.pdk_models().parents[2])
    if not pathlib.Path(stdcell).is_file():
        raise BenchError(f"the kit's standard cells are not at {stdcell}")
    lines = ["* pump charge against skew in the loop's wiring", ".include header.spice",
             ".include cells.spice", f".include {stdcell}", SETTING.option_line(), "",
             "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}"]

    # enables and code
    for name in ("EN_BIAS", "EN_PFD", "EN_CP", "EN_DIV"):
        lines += [f"V{name} {name}_src 0 {{vdd}}", f"R{name} {name}_src {name} 1k"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"VD{bit} D{bit}_src 0 {level}", f"RD{bit} D{bit}_src D{bit} 1k"]

    # REF through the kit's buffer
    lines += [lockwin.ref_source(ref_rises), f"Rref refsrc refa {lockwin.SOURCE_OHM}",
              "Xbref REF refa vddl 0 sg13g2_buf_4"]

    # CML clock into cml2cmos, as cml_div2_dc drives it
    phase = f"6.283185307*time/{lockwin.CLOCK:.6e}"
    for node, sign in (("D3P", "-"), ("D3N", "+")):
        lines += [f"B{node} {node}_src 0 v = {{vdd}} - {lockwin.CML_SWING / 2} {sign} "
                  f"{lockwin.CML_SWING / 2}*tanh(3*sin({phase}))",
                  f"R{node} {node}_src {node} {lockwin.CML_OHM:.0f}"]

    # blocks and wires as in the top level, VCP held
    lines += lockwin.top_level_lines(INSTANCES)
    lines += [f"R{name} {name} vdda 30k" for name in UNUSED_CURRENTS]
    lines += [f"Vvcp VCP 0 {vcp:.4f}"]

    # the logic's synchroniser gates
    lines += ["CARB ARB 0 5f", "CINWIN INWIN 0 5f", "CREFOK REFOK 0 5f"]

    # The operating point otherwise finds the dummy buffer at 1.15 V, and VBP
    # then takes some 40 cycles of running to return within 1 mV.
    lines += [f".ic v(xcp.dummy)={vcp:.4f}", *loop.bias_lines("xbias")]
    lines += SETTING.edge_lines(ref_rises if fine is None else fine)
    control = [".control", *SETTING.control_lines(stop),
               f"wrdata {data_file} " + " ".join(VECTORS), ".endc", ".end", ""]
    return "\n".join(lines + [""] + control)


def waves(run_dir, name, vcp, code, ref_rises, stop, fine=None):
    ngspice.run(deck(vcp, code, ref_rises, stop, fine, f"{name}.dat"), run_dir, name)
    times, vectors = measure.read_wrdata(pathlib.Path(run_dir) / f"{name}.dat", len(VECTORS))
    return times, dict(zip(("refi", "fb", "icp", "arb", "clk"), vectors))


# ============================================================================
# Placement and figures
# ============================================================================

def probe(run_dir, vcp, code, vdd):
    """FB edge in the REF period before PROBE_REF and the REF source to REFI
    delay, from a short run of this deck (as benches/lockwin.py)."""
    span = SETTING.stop - SETTING.start
    fine = [lockwin.PROBE_REF - T_REF - SETTING.start + k * span
            for k in range(int(np.ceil(T_REF / span)) + 1)]
    times, wave = waves(run_dir, "probe", vcp, code, [lockwin.PROBE_REF],
                        lockwin.PROBE_STOP, fine)
    fb = measure.edges(times, wave["fb"], vdd / 2, "rise")
    fb = fb[(fb >= lockwin.PROBE_REF - T_REF) & (fb < lockwin.PROBE_REF)]
    if fb.size != 1:
        raise BenchError(f"tspc_div4 gave {fb.size} FB rises in the REF period before "
                         f"{lockwin.PROBE_REF * 1e9:.1f} ns, not 1")
    refi = measure.edges(times, wave["refi"], vdd / 2, "rise")
    if refi.size != 1:
        raise BenchError(f"the probe run gave {refi.size} REFI rises, not 1")
    return float(fb[0]), float(refi[0] - lockwin.PROBE_REF)


def schedule_of(skews):
    """Skew of every REF cycle: the lead-in at the first skew, then HELD
    cycles at each, and one more to end the run."""
    skews = list(skews)
    return [skews[0]] * LEAD_IN + [s for s in skews for _ in range(HELD)] + [skews[-1]]


def sweep(run_dir, name, vcp, code, vdd, placing, skews):
    """Net charge of the last cycle at each skew, the measured skews and the
    arbiter's decision read before the next skew (1 for UP first)."""
    fb_edge, ref_delay = placing
    schedule = schedule_of(skews)
    # REFI = FB - skew, so a positive skew has REF leading
    rises = lockwin.placed_rises(fb_edge, ref_delay, [-s for s in schedule])
    times, wave = waves(run_dir, name, vcp, code, rises, rises[-1] + 1.5e-9,
                        fine=rises[LEAD_IN - 1:])

    refi = measure.edges(times, wave["refi"], vdd / 2, "rise")
    fb = measure.edges(times, wave["fb"], vdd / 2, "rise")
    if refi.size != len(schedule):
        raise BenchError(f"{name}: {refi.size} REFI rises where the schedule has "
                         f"{len(schedule)}")
    placed = measure.phase_errors(refi, fb, period=T_REF)
    # The probe reads the divider's first FB edge, which may sit a few ps off
    # its running place, so the skews read may all differ from those placed
    # by one shift. The cycles read must hold the placed steps; the lead-in
    # runs at the coarse step and is not judged.
    off = (placed - np.asarray(schedule))[LEAD_IN:]
    shift = float(np.median(off))
    bad = np.flatnonzero(np.abs(off - shift) > SKEW_TOLERANCE)
    if bad.size:
        cycle = bad[0] + LEAD_IN
        raise BenchError(f"{name}: cycle {cycle} has {placed[cycle] * 1e12:.1f} ps of skew "
                         f"against {schedule[cycle] * 1e12:.1f} ps placed and "
                         f"{shift * 1e12:.1f} ps of shift")
    if abs(shift) > SHIFT_LIMIT:
        raise BenchError(f"{name}: the skews read lie {shift * 1e12:.1f} ps off those placed")

    charges, measured, decisions = [], [], []
    for k in range(len(skews)):
        first = LEAD_IN + HELD * k
        start, stop = refi[first] - T_REF / 2, refi[first + HELD - 1] + T_REF / 2
        inside = (times > start) & (times < stop)
        t = np.concatenate(([start], times[inside], [stop]))
        i = np.interp(t, times, wave["icp"])
        charges.append(float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))) / HELD)
        measured.append(float(np.mean(placed[first:first + HELD])))
        # the arbiter's latch as it stands just before the next skew begins
        decisions.append(float(np.interp(refi[first + HELD] - 0.2e-9, times, wave["arb"]))
                         > vdd / 2)
    return np.array(measured), np.array(charges), np.array(decisions), shift


def zero_of(skews, charges):
    """Skew at which the charge crosses zero, by linear interpolation between
    the two points that bracket it."""
    order = np.argsort(skews)
    skews, charges = skews[order], charges[order]
    sign = np.sign(charges)
    turns = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    if turns.size != 1:
        raise BenchError(f"the charge changes sign {turns.size} times over "
                         f"{skews[0] * 1e12:.0f} to {skews[-1] * 1e12:.0f} ps, not once")
    k = turns[0]
    if charges[k + 1] == charges[k]:
        return float(skews[k])
    return float(skews[k] - charges[k] * (skews[k + 1] - skews[k]) / (charges[k + 1] - charges[k]))


def arbiter_turn(skews, decisions):
    """The last DN-first and the first UP-first skew, () when the decisions do
    not turn exactly once from DN first to UP first."""
    order = np.argsort(skews)
    skews, decisions = skews[order], decisions[order].astype(int)
    turns = np.flatnonzero(np.diff(decisions) != 0)
    if turns.size != 1 or decisions[0] != 0:
        return ()
    return (float(skews[turns[0]]), float(skews[turns[0] + 1]))


def turn_of(spans):
    """The arbiter's turn from the spans of several runs: the middle of their
    overlap, or the mean of their middles when they do not overlap."""
    low, high = max(span[0] for span in spans), min(span[1] for span in spans)
    if low <= high:
        return 0.5 * (low + high)
    return float(np.mean([0.5 * (span[0] + span[1]) for span in spans]))


def fine_gain(run_dir, vcp, code, vdd, placing, centre):
    """Zero and gain from 5 ps points within FINE_HALF of `centre`, run again
    about the zero found when that lies more than RECENTRE off the centre."""
    for attempt in range(2):
        fine = centre + np.arange(-FINE_HALF, FINE_HALF + 0.1 * FINE_STEP, FINE_STEP)
        skews, charges, decisions, _ = sweep(run_dir, f"gain_c{code}_fine{attempt}", vcp,
                                             code, vdd, placing, fine)
        zero = zero_of(skews, charges)
        if abs(zero - centre) <= RECENTRE:
            break
        centre = zero
    else:
        raise BenchError(f"code {code}: the zero at {zero * 1e12:.1f} ps lies "
                         f"{abs(zero - centre) * 1e12:.1f} ps off the second fine run's centre")
    near = np.abs(skews - zero) <= FIT_SPAN
    gain = float(np.polyfit(skews[near], charges[near], 1)[0])
    low, high = GAIN_RANGE
    if not low < gain < high:
        raise BenchError(f"in-loop gain of {gain * 1e6:.1f} uA at code {code} is not plausible")
    span = arbiter_turn(skews, decisions)
    return Gain(code=code, vcp=vcp, skews=skews, charges=charges, zero=zero, gain=gain,
                arbiter_zero=turn_of([span]) if span else float("nan"), arbiter_span=span)


def fallback_gain(run_dir, vcp, vdd, placing):
    """Code 8: the zero from the coarse run, then the fine run about it. The
    coarse run's decisions give the arbiter's turn to 25 ps (its span), and
    its shift moves the placing of every later run."""
    skews, charges, decisions, shift = sweep(run_dir, "gain_c8_coarse", vcp, 8, vdd, placing,
                                             COARSE)
    placing = (placing[0] + shift, placing[1])
    found = fine_gain(run_dir, vcp, 8, vdd, placing, zero_of(skews, charges))
    return found, arbiter_turn(skews, decisions), placing


def settled_gain(run_dir, vcp, vdd, placing, fallback, coarse_span, lsb, reset_pulse):
    """The code on which the trim rests, where the pump's zero lies nearest the
    arbiter's turn (within a code of it), and the gain there. Each code moves the zero by about the
    DAC's charge, lsb times the reset pulse, over the gain; once two codes are
    run, a line through their zeros gives the move. The turn is the overlap of
    the 5 ps spans of every fine run that holds it."""
    spans = [g.arbiter_span for g in (fallback,) if g.arbiter_span] or \
        ([coarse_span] if coarse_span else [])
    if not spans:
        raise BenchError("the arbiter's decision does not turn over the coarse skews")
    tried = {8: fallback}

    def predicted(code):
        if code in tried:
            return tried[code].zero
        codes = sorted(tried)
        if len(codes) > 1:
            slope, offset = np.polyfit(codes, [tried[c].zero for c in codes], 1)
            if slope < 0:
                return float(offset + slope * code)
        return fallback.zero - (code - 8) * lsb * reset_pulse / fallback.gain

    for _ in range(SETTLE_RUNS):
        turn = turn_of(spans)
        code = min(range(16), key=lambda c: abs(predicted(c) - turn))
        if code in tried:
            break
        found = fine_gain(run_dir, vcp, code, vdd, placing, predicted(code))
        tried[code] = found
        if found.arbiter_span:
            spans.append(found.arbiter_span)
    turn = turn_of(spans)
    best = min(tried.values(), key=lambda g: abs(g.zero - turn))
    step = abs(predicted(best.code + (1 if best.code < 15 else -1)) - best.zero)
    if not (abs(best.zero - turn) <= step or best.code in (0, 15)):
        raise BenchError(f"code {best.code}, the nearest of codes {sorted(tried)}, has its zero "
                         f"{(best.zero - turn) * 1e12:+.1f} ps from the arbiter's turn, more "
                         f"than the {step * 1e12:.1f} ps of a code")
    return best, turn


def print_gain(found, prefix="pump_gain"):
    print(f"{prefix}_skews_ps: " + " ".join(f"{s * 1e12:.2f}" for s in found.skews))
    print(f"{prefix}_charge_fc: " + " ".join(f"{q * 1e15:.3f}" for q in found.charges))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/pump_gain"))
    parser.add_argument("--vcp", type=float, default=0.55)
    parser.add_argument("--code", type=int, default=8)
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    vdd, temp = ngspice.corner_vdd_temp(args.corner)
    print(f"solver: {SETTING.describe()}")
    print(f"supply {vdd:.2f} V, {temp:.0f} C, VCP {args.vcp:.3f} V, code {args.code}")
    loop.hold_bias(run_dir)
    placing = probe(run_dir, args.vcp, args.code, vdd)
    print(f"ref_delay_ps = {placing[1] * 1e12:.1f}")
    if args.code == 8:
        found, span, _ = fallback_gain(run_dir, args.vcp, vdd, placing)
        if span:
            print(f"coarse_arbiter_turn_ps = {turn_of([span]) * 1e12:.1f}")
    else:
        skews, charges, _, shift = sweep(run_dir, f"gain_c{args.code}_coarse", args.vcp,
                                         args.code, vdd, placing, COARSE)
        found = fine_gain(run_dir, args.vcp, args.code, vdd, (placing[0] + shift, placing[1]),
                          zero_of(skews, charges))
    print_gain(found)
    print(f"zero_ps = {found.zero * 1e12:.2f}")
    print(f"gain_ua = {found.gain * 1e6:.1f}")
    print(f"arbiter_zero_ps = {found.arbiter_zero * 1e12:.2f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, loop.BenchError, lockwin.BenchError, BenchError,
            ValueError) as err:
        print(f"pump_gain: {err}", file=sys.stderr)
        sys.exit(1)
