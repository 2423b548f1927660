#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# offset.py  Arbiter decision and pump charge against the skew in the loop
# ----------------------------------------------------------------------------
"""Pump charge and arbiter decision against the skew, loaded as in the loop.

    python3 benches/offset.py --corner tt --code 8 --dir build/offset/tt
"""
import argparse
import os
import pathlib
import sys
import time
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure  # noqa: E402

DRIFT = 1e-12
FIRST_SKEW = -60e-12
CYCLES = 80
SETTLED = 6
NEAR = 15e-12
CLOCK_START = 2e-9
REF_PROBE = 2e-9
FIXTURE_PHASE = 20e-9
VCP_WIRE = 5e-15
CELLS = ["bias", "refin", "pfd", "cp", "dac", "lpf", "vco", "coil", "cml_div2", "outbuf",
         "tspc_div4", "refdiv", "sarb", "lockwin", "wcomp"]


@dataclass
class Sweep:
    span: tuple
    gain: float
    gain_near: float
    zero_skew: float
    last_down: float
    first_up: float
    arb_zero: float


def feedback_lines(phase_time, drift, source):
    """FB at a period of T_REF + drift from the TSPC divider on a quarter-period
    clock ("divider"), from the settle bench's fitted divider ("fixture", its
    phase crossing zero at phase_time, through the divider's last stage) or
    from a plain bench driver ("driver")."""
    period = loop.T_REF + drift
    if source == "fixture":
        phase0 = -(phase_time / period) % 1.0
        return [f".include {loop.FIXTURES / 'osc_divider.spice'}",
                f"Xosc vddl 0 VCTRL FB osc_divider f0={loop.RATIO / period:.6e} kvco=0 "
                f"cvar=1e-18 phase0={phase0:.6f}"]
    if source == "driver":
        return [f"Vfb fbsrc 0 pulse(0 {{vdd}} {CLOCK_START:.6e} 30p 30p "
                f"{period / 2 - 30e-12:.6e} {period:.6e})",
                "Xdfb vddl 0 fbsrc FB driver"]
    if source != "divider":
        raise ValueError(f"unknown FB source {source!r}")
    clock = period / 4
    return [f"Vclk clksrc 0 pulse(0 {{vdd}} {CLOCK_START:.6e} 30p 30p {clock / 2 - 30e-12:.6e} "
            f"{clock:.6e})",
            "Xdclk vddl 0 clksrc C2C driver", "CWc2c C2C 0 5f",
            "Xdiv4 vdda 0 en C2C FB tspc_div4"]


def offset_deck(vctrl, code, first_ref, cycles, load, step, name, fb_lines, without=()):
    """REF from `first_ref` and FB from `fb_lines`. With `first_ref` None, REF
    runs from REF_PROBE with the PFD held off, for the timing of both pins.
    Cells named in `without` are left out, to find which load moves a zero."""
    stop = 30e-9 if first_ref is None else first_ref + (cycles + 0.5) * loop.T_REF
    body = [f".include {loop.FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
            "Ven ensrc 0 {vdd}", "Ren ensrc en 1k"] + list(fb_lines)
    pulse = f"30p 30p {loop.T_REF / 2 - 30e-12:.6e} {loop.T_REF:.6e})"
    if first_ref is None:
        body += [f"Vref refsrc 0 pulse(0 {{vdd}} {REF_PROBE - 15e-12:.6e} {pulse}",
                 "Venpfd enpfdsrc 0 0", "Renpfd enpfdsrc en_pfd 1k"]
    else:
        body.append(f"Vref refsrc 0 pulse(0 {{vdd}} {first_ref - 15e-12:.6e} {pulse}")
        # the PFD wakes just before the first REF edge, so no lone FB edge holds DN on
        enable = first_ref - 1e-9
        body += [f"Venpfd enpfdsrc 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {{vdd}})",
                 "Xdenpfd vddl 0 enpfdsrc en_pfd driver"]
    body += ["Xdref vddl 0 refsrc REF driver", "Xrefin vdda 0 REF REFI refin"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        body += [f"Vd{bit} d{bit}src 0 {level}", f"Rd{bit} d{bit}src D{bit} 1k"]
    body += [
        "Xbias   vdda 0 en I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP bias",
        "Xpfd    vdda 0 en_pfd REFI FB UP UPB DN DNB pfd",
        "Xcp     vdda 0 en I_CP UP UPB DN DNB PUP VBP VCP cp",
        "Xdac    vdda 0 VBP D0 D1 D2 D3 PUP dac",
        "Xlpf    0 VCP VCTRL lpf",
        "Xrefdiv vdda 0 REFI CLK75 refdiv",
        "Xsarb   vdda 0 CLK75 UP DN ARB sarb",
        "Xlock   vdda 0 REFI FB UP DN INWIN REFOK lockwin",
        "Xwcomp  vdda 0 en I_CMP VCTRL WHI WLO wcomp",
        "Rvco I_VCO vdda 30k", "Rdiv1 I_DIV1 vdda 30k", "Rdiv2 I_DIV2 vdda 30k",
        "Rdiv3 I_DIV3 vdda 30k", "Rc2c I_C2C vdda 30k", "Rbuf I_BUF vdda 30k",
        f"Cvar VCTRL 0 {load:.4e}",
        "CWup UP 0 10f", "CWdn DN 0 10f", "CWupb UPB 0 5f", "CWdnb DNB 0 5f",
        "CWfb FB 0 10f", "CWref REF 0 10f", "CWrefi REFI 0 10f", "CWclk CLK75 0 5f",
        "CWvcp VCP 0 5f", "CWvctrl VCTRL 0 5f", "CWpup PUP 0 5f", "CWvbp VBP 0 5f",
        f".ic v(VCTRL)={vctrl:.5f} v(VCP)={vctrl:.5f} v(xlpf.zero)={vctrl:.5f}"]
    body = [line for line in body if not (line.startswith("X") and line.split()[-1] in without)]
    if "bias" not in without:
        body += loop.bias_lines("xbias")
    vectors = ["v(REFI)", "v(FB)", "v(ARB)", "v(CLK75)", "v(xlpf.zero)", "v(VCP)", "v(VCTRL)"]
    return loop.deck(f"in-loop skew sweep at code {code}", body, stop, vectors, f"{name}.dat",
                     step=step), len(vectors)


def aligned_ref_edge(run_dir, vctrl, code, load, step, drift=DRIFT, source="divider",
                     without=()):
    """REF source edge whose REFI edge meets the FB edge that the sweep is
    placed against, from a run with the PFD held off."""
    run_dir = pathlib.Path(run_dir)
    vdd, _ = ngspice.corner_vdd_temp()
    feedback = feedback_lines(FIXTURE_PHASE, drift, source)
    text, count = offset_deck(vctrl, code, None, 0, load, step, "fb", feedback, without)
    ngspice.run(text, run_dir, "fb")
    times, waves = measure.read_wrdata(run_dir / "fb.dat", count)
    fb_edges = measure.edges(times, waves[1], vdd / 2, "rise")
    if len(fb_edges) < 2:
        raise loop.BenchError("the divider gave fewer than two FB edges with the PFD held off")
    # Edges read from a coarse step carry up to a tenth of the step in error.
    free = fb_edges[-1] - fb_edges[-2] - (loop.T_REF + drift)
    if abs(free) > max(2e-12, step / 10):
        raise loop.BenchError(f"FB period differs from the divided clock by {free * 1e12:.1f} ps")
    pins = measure.edges(times, waves[0], vdd / 2, "rise")
    sources = REF_PROBE + loop.T_REF * np.round((pins - REF_PROBE) / loop.T_REF)
    delay = float(np.median(pins - sources))
    if not 0 < delay < 0.5e-9:
        raise loop.BenchError(f"REF reaches the PFD {delay * 1e12:.0f} ps after its source")
    print(f"ref_pin_delay_ps = {delay * 1e12:.1f}")
    return fb_edges[-1] + 2 * (loop.T_REF + drift) - delay


def sweep(run_dir, vctrl, code, load, step, first_skew=FIRST_SKEW, drift=DRIFT, cycles=CYCLES,
          source="divider", without=(), aligned=None):
    """Net pump charge and arbiter decision at every cycle while the skew at
    the pins walks by `drift` a cycle from `first_skew`. The placement comes
    from a run with the PFD held off unless `aligned` (aligned_ref_edge)
    gives it. Neither the DAC code nor VCTRL moves the pins' timing there, so
    one such run serves every code."""
    run_dir = pathlib.Path(run_dir)
    vdd, _ = ngspice.corner_vdd_temp()
    feedback = feedback_lines(FIXTURE_PHASE, drift, source)
    if aligned is None:
        aligned = aligned_ref_edge(run_dir, vctrl, code, load, step, drift, source, without)
    first_ref = aligned - first_skew

    name = f"sweep_{source}"
    text, count = offset_deck(vctrl, code, first_ref, cycles, load, step, name, feedback,
                              without)
    ngspice.run(text, run_dir, name)
    times, (ref, fb, arb, clk, zero, vcp, vctl) = measure.read_wrdata(run_dir / f"{name}.dat",
                                                                       count)
    filt = loop.fitted_filter(run_dir)

    ref_edges = measure.edges(times, ref, vdd / 2, "rise")
    skews = measure.phase_errors(ref_edges, measure.edges(times, fb, vdd / 2, "rise"),
                                 period=loop.T_REF)
    middles = np.concatenate((ref_edges - loop.T_REF / 2, [ref_edges[-1] + loop.T_REF / 2]))
    middles = middles[middles < times[-1]]
    charges = measure.pump_charges(times, vcp, zero, vctl, filt.r1, filt.c2 + VCP_WIRE, filt.r2,
                                   middles)
    skews_q = skews[:len(charges)]
    np.savetxt(run_dir / f"{name}.csv", np.column_stack([skews_q, charges]), delimiter=",",
               header="skew_s,charge_c", comments="")

    # decisions: ARB after each CLK75 fall, against the skew of the REF edge it saw
    falls = measure.edges(times, clk, vdd / 2, "fall")
    seen_skews, decisions = [], []
    for fall in falls[:-1]:
        seen = np.flatnonzero((ref_edges < fall) & (ref_edges > fall - loop.T_REF))
        if seen.size:
            seen_skews.append(skews[seen[-1]])
            decisions.append(bool(np.interp(fall + 1e-9, times, arb) > vdd / 2))

    # the first cycles are skipped, where the bias and the filter settle
    kept_skews, kept = skews_q[SETTLED:], charges[SETTLED:]
    _, gain = measure.zero_crossing(kept_skews, kept)
    near = np.abs(kept_skews - kept_skews[np.argmin(np.abs(kept))]) < NEAR
    zero_skew, gain_near = measure.zero_crossing(kept_skews[near], kept[near])
    last_down, first_up, arb_zero = measure.decision_threshold(seen_skews, decisions)
    return Sweep((float(skews[0]), float(skews[-1])), gain, gain_near, zero_skew, last_down,
                 first_up, arb_zero)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--step-ps", type=float, default=solver.TANK_STEP * 1e12)
    parser.add_argument("--source", default="divider", choices=("divider", "fixture", "driver"),
                        help="what drives FB")
    parser.add_argument("--without", default="", help="cells left out, with commas between them")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/offset"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(pathlib.Path(args.dir), args.corner, CELLS)
    loop.hold_bias(run_dir)
    step = args.step_ps * 1e-12
    print(f"solver: {solver.describe(step)}")

    # lock voltage and VCTRL load of the loaded oscillator at the corner
    result, _ = loop.find_lock_point(run_dir)
    load = loop.varactor_load(run_dir, result.band, result.lock_voltage)
    print(f"band = {result.band}")
    print(f"search_vctrl_v = {result.lock_voltage:.4f}")
    print(f"vctrl_load_ff = {load * 1e15:.0f}")
    print(f"code = {args.code}")

    without = tuple(cell for cell in args.without.split(",") if cell)
    if without:
        print(f"left_out: {' '.join(without)}")
    found = sweep(run_dir, result.lock_voltage, args.code, load, step, source=args.source,
                  without=without)
    print(f"skew_span_ps = {found.span[0] * 1e12:.1f} to {found.span[1] * 1e12:.1f}")
    print(f"pump_gain_ua = {found.gain * 1e6:.1f}")
    print(f"pump_gain_near_zero_ua = {found.gain_near * 1e6:.1f}")
    print(f"zero_charge_skew_ps = {found.zero_skew * 1e12:.2f}")
    print(f"arb_last_dn_first_ps = {found.last_down * 1e12:.2f}")
    print(f"arb_first_up_first_ps = {found.first_up * 1e12:.2f}")
    print(f"arb_overlap = {int(found.last_down > found.first_up)}")
    print(f"arb_offset_ps = {found.arb_zero * 1e12:.2f}")

    # The trim walks the code until the arbiter's zero and the pump's zero
    # coincide, so this charge is what the in-loop code must remove.
    charge = found.gain_near * (found.arb_zero - found.zero_skew)
    print(f"charge_at_arb_zero_fc = {charge * 1e15:.2f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"offset: {err}", file=sys.stderr)
        sys.exit(1)
