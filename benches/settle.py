#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# settle.py  Pump side in transistors with a fitted oscillator
# ----------------------------------------------------------------------------
"""Pump side in transistors around an oscillator fitted at the corner.

    python3 benches/settle.py --corner slow --dir build/settle/slow
"""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import lock     # noqa: E402
import loop     # noqa: E402
import ngspice  # noqa: E402
import offset   # noqa: E402
import solver   # noqa: E402
from model import measure, phase_domain  # noqa: E402

PHASE_ERROR = 1e-9
LOCK_BAND = 20e-12
HOLD_CYCLES = 64
BLOCK_LENGTH = 8
RUN_TIME = 1.8e-6
FIT_SPAN = 0.05
MODEL_SHARE = 20.0
GAIN_SKEWS = (-500e-12, -250e-12, 250e-12, 500e-12)

# The gain deck stops just after the last cycle it averages.
GAIN_STOP = loop.GAIN_LEAD_IN + 1e-9 + (loop.GAIN_CYCLES - 0.5) * loop.T_REF + 0.5e-9
SWEEP_FIRST_SKEW = -60e-12
SWEEP_DRIFT = 2e-12
SWEEP_CYCLES = 60
SWEEP_SPAN = 4

# The pump zero is fitted over offset.NEAR either side of it, so a sweep can
# stop once that window and the arbiter zero lie behind it. The first sweep
# stops SWEEP_SHORTER cycles early, and the second once the first one's
# window, moved by up to SWEEP_MOVE over SWEEP_SPAN codes (13 ps at slow),
# has passed. SWEEP_SLACK covers the skew at the pins against the sources. A
# sweep that does not hold its window is run again at full length.
# Both sweeps keep their first skew. A start 12 ps later moved the zero at
# code 12 by 0.65 ps at tt, since the filter voltage then differed.
SWEEP_SHORTER = 8
SWEEP_MOVE = 20e-12
SWEEP_SLACK = 3e-12

# The zero-skew charge rises by about 0.9 fC a code and changes sign between
# codes 6 and 8 at the three corners. Its deck therefore runs these codes only
# and adds lock.ZERO_EXTEND codes at a time until the sign change lies inside.
ZERO_CODES = (6, 7, 8)

# The sweeps placed the rest 1 code (tt) and 2.4 codes (fast) below the code
# at which the trim settled in this deck with a DAC of three units a LSB, so a
# preset one code below the estimate started the trim two or more codes from
# its rest.
PRESET_OFFSET = -1

# d_cosim cuts an analog step that ends more than its delay after a logic
# output, and ngspice may then redo the step from before the time Icarus has
# already reached. A delay above the 50 ps maximum step never cuts a step.
COSIM_DELAY = 1e-9

# The trim is enabled once the loop has acquired, as the sequencer does after
# lock. Every decision taken during acquisition asks for more UP current, and
# at slow those steps carried the code away from its rest. Enable
# rises half a REF cycle before this time, between two REF edges.
TRIM_START = 0.4e-6


def fit_oscillator(run_dir, band, vctrl):
    """Frequency and slope at the lock voltage from three tuning points."""
    voltages = [vctrl - FIT_SPAN, vctrl, vctrl + FIT_SPAN]
    freqs = [loop.tuning_point(run_dir, band, v) for v in voltages]
    slope, f0 = np.polyfit(np.array(voltages) - vctrl, freqs, 1)
    if slope <= 0:
        raise loop.BenchError(f"band {band} does not rise with VCTRL near {vctrl:.3f} V")
    return f0, slope


def sweep_at(run_dir, vctrl, code, cvar, aligned, cycles=SWEEP_CYCLES):
    """Pump zero and arbiter zero at one code, this deck's parts and step,
    or None when a shortened sweep does not hold the fit window of its zero."""
    full = cycles >= SWEEP_CYCLES
    try:
        found = offset.sweep(run_dir, vctrl, code, cvar, solver.PUMP_STEP, SWEEP_FIRST_SKEW,
                             SWEEP_DRIFT, cycles, source="fixture", aligned=aligned)
    except ValueError as err:
        if full:
            raise
        print(f"sweep_code_{code}: {err}, run again at full length")
        return None
    if not (full or sweep_holds(found)):
        print(f"sweep_code_{code}: zero {found.zero_skew * 1e12:.2f} ps lies too near the end "
              f"of {found.span[1] * 1e12:.1f} ps, run again at full length")
        return None
    print(f"sweep_code_{code}_ps: zero {found.zero_skew * 1e12:.2f} "
          f"arb {found.arb_zero * 1e12:.2f} gain_ua {found.gain_near * 1e6:.1f} "
          f"end {found.span[1] * 1e12:.1f}")
    return found


def full_sweep_at(run_dir, vctrl, code, cvar, aligned, cycles):
    """sweep_at, run again at SWEEP_CYCLES when `cycles` fall short."""
    return (sweep_at(run_dir, vctrl, code, cvar, aligned, cycles)
            or sweep_at(run_dir, vctrl, code, cvar, aligned))


def sweep_holds(found):
    """Whether the fit window about the zero lies inside the settled cycles,
    a cycle and the slack clear of either end."""
    reach = offset.NEAR + SWEEP_DRIFT + SWEEP_SLACK
    first_kept = found.span[0] + offset.SETTLED * SWEEP_DRIFT
    last_charge = found.span[1] - SWEEP_DRIFT
    return first_kept <= found.zero_skew - reach and found.zero_skew + reach <= last_charge


def sweep_cycles(first, cycles, high):
    """Cycles that carry a sweep to `high` at the pins, from the end of an
    earlier sweep of `cycles` cycles."""
    pins = first.span[1] - (SWEEP_FIRST_SKEW + cycles * SWEEP_DRIFT)
    count = int(np.ceil((high - pins - SWEEP_FIRST_SKEW) / SWEEP_DRIFT)) + 2
    return min(count + count % 2, SWEEP_CYCLES)


def zero_charges_of(run_dir, vctrl, filt, codes, charges=None):
    """Zero-skew charge of `codes` added to `charges`, run as one deck over
    the adjacent codes that span the missing ones."""
    charges = {} if charges is None else charges
    missing = [code for code in codes if code not in charges]
    if missing:
        found = lock.charges_at_codes(run_dir, vctrl, filt, range(min(missing), max(missing) + 1))
        charges.update({code: charge for code, charge in found.items() if code not in charges})
    return charges


def meeting_code(codes, gaps):
    """Code, on the line through two (code, gap) points, at which the gap
    between the pump zero and the arbiter zero closes, held to 0..15."""
    (first, second), (gap_first, gap_second) = codes, gaps
    slope = (gap_second - gap_first) / (second - first)
    if not slope < 0:
        raise loop.BenchError(f"the pump zero does not move toward the arbiter zero with the "
                              f"code (gaps {gap_first * 1e12:.2f} ps at code {first} and "
                              f"{gap_second * 1e12:.2f} ps at code {second})")
    return float(np.clip(first - gap_first / slope, 0, 15))


def settle_body(t_ref, v_fit, v_start, f0, kvco, cvar, logic):
    """The pump side of analog/pll.spice with the oscillator and divider fitted
    about v_fit and the filter preset to v_start."""
    f_fb = (f0 + kvco * (v_start - v_fit)) / loop.RATIO
    fb_first = t_ref + PHASE_ERROR
    phase0 = -(f_fb * fb_first) % 1.0
    body = [f".include {loop.FIXTURES / 'driver.spice'}",
            f".include {loop.FIXTURES / 'osc_divider.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
            f"Vref refsrc 0 pulse(0 {{vdd}} {t_ref - 15e-12:.6e} 30p 30p "
            f"{loop.T_REF / 2 - 30e-12:.6e} {loop.T_REF:.6e})",
            "Xdref vddl 0 refsrc REF driver",
            "Ven ensrc 0 {vdd}", "Xden vddl 0 ensrc en driver",
            f"Venpfd enpfdsrc 0 pwl(0 0 {t_ref - 2e-9:.6e} 0 {t_ref - 1.95e-9:.6e} {{vdd}})",
            "Xdenpfd vddl 0 enpfdsrc en_pfd driver",
            "Xbias   vdda 0 en I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP bias",
            "Xrefin  vdda 0 REF REFI refin",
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
            f"Xosc vddl 0 VCTRL FB osc_divider f0={f0:.6e} v0={v_fit:.5f} kvco={kvco:.5e} "
            f"cvar={cvar:.4e} phase0={phase0:.6f}",
            "CWup UP 0 10f", "CWdn DN 0 10f", "CWupb UPB 0 5f", "CWdnb DNB 0 5f",
            "CWfb FB 0 10f", "CWref REF 0 10f", "CWrefi REFI 0 10f", "CWclk CLK75 0 5f",
            "CWvcp VCP 0 5f", "CWvctrl VCTRL 0 5f", "CWpup PUP 0 5f", "CWvbp VBP 0 5f",
            f".ic v(VCTRL)={v_start:.5f} v(VCP)={v_start:.5f} v(xlpf.zero)={v_start:.5f}",
            *loop.bias_lines("xbias")]
    return body + list(logic)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/settle"))
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6)
    args = parser.parse_args()
    started = time.time()
    cells = ["bias", "refin", "pfd", "cp", "dac", "lpf", "vco", "coil", "cml_div2", "outbuf",
             "refdiv", "sarb", "lockwin", "wcomp"]
    run_dir = ngspice.prepare(args.dir, args.corner, cells)
    loop.hold_bias(run_dir)
    vdd, _ = ngspice.corner_vdd_temp(args.corner)
    run_time = args.run_us * 1e-6
    print(f"solver: {solver.describe(solver.PUMP_STEP)}")

    # oscillator fitted at the corner
    result, _ = loop.find_lock_point(run_dir)
    f0, kvco = fit_oscillator(run_dir, result.band, result.lock_voltage)
    cvar = loop.varactor_load(run_dir, result.band, result.lock_voltage)
    print(f"band = {result.band}")
    print(f"lock_vctrl_v = {result.lock_voltage:.4f}")
    print(f"fit_f0_ghz = {f0 / 1e9:.5f}")
    print(f"fit_kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_load_ff = {cvar * 1e15:.0f}")

    # preset code and start
    filt = loop.fitted_filter(run_dir)
    zero_charges = {}
    more = ZERO_CODES
    while more:
        zero_charges = zero_charges_of(run_dir, result.lock_voltage, filt, more, zero_charges)
        settled, more = lock.nearest_zero(zero_charges)
    print("zero_skew_charge_fc: " + " ".join(f"{code}:{charge * 1e15:.2f}"
                                             for code, charge in sorted(zero_charges.items())))
    print(f"zero_skew_code = {settled}")

    # The trim in this deck comes to rest several codes from the zero-skew
    # code, and one code moves its static error by about a picosecond. The
    # preset is therefore taken from where the pump zero meets the arbiter zero
    # in sweeps at two codes, so that the walk fits in the run.
    aligned = offset.aligned_ref_edge(run_dir, result.lock_voltage, settled, cvar,
                                      solver.PUMP_STEP, SWEEP_DRIFT, "fixture")
    short = SWEEP_CYCLES - SWEEP_SHORTER
    first = sweep_at(run_dir, result.lock_voltage, settled, cvar, aligned, short)
    if first is None:
        short = SWEEP_CYCLES
        first = sweep_at(run_dir, result.lock_voltage, settled, cvar, aligned)
    sweeps = {settled: first}
    gap = first.zero_skew - first.arb_zero
    other = settled + SWEEP_SPAN if gap > 0 else settled - SWEEP_SPAN
    other = other if 0 <= other <= 15 else 2 * settled - other

    # The pump zero falls as the code rises.
    reach = offset.NEAR + SWEEP_DRIFT + SWEEP_SLACK
    high = max(first.zero_skew, first.arb_zero) + reach
    high += SWEEP_MOVE if other < settled else 0.0
    sweeps[other] = full_sweep_at(run_dir, result.lock_voltage, other, cvar, aligned,
                                  sweep_cycles(first, short, high))
    rest = meeting_code((settled, other), [sweeps[code].zero_skew - sweeps[code].arb_zero
                                           for code in (settled, other)])
    preset = lock.preset_code(int(round(rest)), PRESET_OFFSET)
    print(f"rest_code_estimate = {rest:.2f}")
    print(f"preset_code = {preset}")

    # Pump gain over the start's span, from two plain drivers a copy. The
    # in-loop loads steepen the charge only within about 60 ps of its zero,
    # which this run crosses in a few cycles.
    skews = np.array(GAIN_SKEWS)
    charges = loop.pump_charges(run_dir, result.lock_voltage, filt, preset, GAIN_SKEWS,
                                tstop=GAIN_STOP)
    icp = loop.gain_of(skews, charges)
    print(f"pump_gain_ua = {icp * 1e6:.1f}")

    # The filter starts below the lock voltage by the offset that leaves the
    # model no slow mode. The loop then locks in about a third of the time,
    # and the start stays outside the lock window.
    loaded = filt.loaded(cvar)
    v_lock = result.lock_voltage + (loop.F_TARGET - f0) / kvco
    start_offset = phase_domain.slow_mode_offset(loaded, icp, kvco, PHASE_ERROR)
    v_start = v_lock - start_offset
    print(f"fit_lock_vctrl_v = {v_lock:.5f}")
    print(f"start_offset_mv = {start_offset * 1e3:.2f}")

    t_ref = 10e-9
    logic = loop.trim_lines(run_dir, BLOCK_LENGTH, release=t_ref - 1e-9, preset=preset,
                            cosim_delay=COSIM_DELAY,
                            enable_at=t_ref + TRIM_START - loop.T_REF / 2)
    body = settle_body(t_ref, result.lock_voltage, v_start, f0, kvco, cvar, logic)
    vectors = ["v(REFI)", "v(FB)", "v(VCTRL)", "v(D0)", "v(D1)", "v(D2)", "v(D3)", "v(INWIN)",
               "v(REFOK)", "v(WHI)", "v(WLO)", "v(lg_sat)"]
    text = loop.deck(f"settle band {result.band}", body, t_ref + run_time, vectors,
                     "settle.dat", step=solver.PUMP_STEP)
    log = ngspice.run(text, run_dir, "settle", timeout=3 * 3600)
    ngspice.check_reversals(log)
    times, waves = measure.read_wrdata(run_dir / "settle.dat", len(vectors))
    ref, fb, vctl, d0, d1, d2, d3, inwin, refok, whi, wlo, saturated = waves

    ref_edges = measure.edges(times, ref, vdd / 2, "rise")
    fb_edges = measure.edges(times, fb, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges, period=loop.T_REF)
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {np.mean(errors[-8:]) * 1e12:.2f}")

    codes = loop.print_codes(ref_edges, times, (d0, d1, d2, d3), vdd)
    held_code = bool(np.all(codes[-HOLD_CYCLES:] == codes[-1]))
    print(f"code_held_last_64 = {int(held_code)}")
    print(f"saturated_end = {int(saturated[-1] > vdd / 2)}")
    inwin_end = np.interp(ref_edges[-HOLD_CYCLES:], times, inwin) > vdd / 2
    print(f"inwin_start = {int(np.interp(ref_edges[1], times, inwin) > vdd / 2)}")
    print(f"inwin_last_64 = {np.mean(inwin_end):.3f}")
    print(f"refok_low_samples = {int(np.sum(np.interp(ref_edges, times, refok) < vdd / 2))}")
    print(f"whi_end = {int(whi[-1] > vdd / 2)}")
    print(f"wlo_end = {int(wlo[-1] > vdd / 2)}")

    # model from the same start
    since = ref_edges - ref_edges[0]
    unit = phase_domain.response(loaded, icp, kvco, 1.0, 0.0, since)
    forced = phase_domain.response(loaded, icp, kvco, 0.0, start_offset, since)
    lock_point = measure.fitted_lock_point(errors, unit, forced)
    step = errors[0] - lock_point
    model_pct, worst = measure.largest_difference(errors - lock_point, step * unit + forced, step)
    bandwidth, margin = phase_domain.margins(loaded, icp, kvco)
    print(f"model_bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"model_pm_deg = {margin:.1f}")
    print(f"lock_point_ps = {lock_point * 1e12:.2f}")
    print(f"model_worst_at_ns = {since[worst] * 1e9:.1f}")
    print(f"model_error_pct = {model_pct:.2f}")

    # final error against the static error the pump explains
    # That error only widens the band of the final error, so its sweep at the
    # preset code and the zero-skew charge of the final code are run only for a
    # final error outside LOCK_BAND.
    final = measure.final_error(errors)
    explained = 0.0
    if abs(final) > LOCK_BAND:
        found = sweeps.get(preset)
        if found is None:
            high = max(max(sweep.zero_skew, sweep.arb_zero) for sweep in sweeps.values())
            found = full_sweep_at(run_dir, result.lock_voltage, preset, cvar, aligned,
                                  sweep_cycles(first, short, high + reach + SWEEP_MOVE))
        print(f"sweep_gain_ua = {found.gain_near * 1e6:.1f}")
        print(f"zero_charge_skew_ps = {found.zero_skew * 1e12:.2f}")
        print(f"arb_offset_ps = {found.arb_zero * 1e12:.2f}")
        moved = 0.0
        if codes[-1] != preset:
            zero_charges = zero_charges_of(run_dir, result.lock_voltage, filt,
                                           (preset, codes[-1]), zero_charges)
            moved = zero_charges[codes[-1]] - zero_charges[preset]
            print(f"zero_skew_charge_fc: {preset}:{zero_charges[preset] * 1e15:.2f} "
                  f"{codes[-1]}:{zero_charges[codes[-1]] * 1e15:.2f}")
        explained = measure.explained_error(moved - found.gain_near * found.zero_skew,
                                            found.gain_near)
        print(f"explained_error_ps = {explained * 1e12:.2f}")
    else:
        print(f"explained_error_ps: not run, the final error lies within "
              f"{LOCK_BAND * 1e12:.0f} ps")

    lock_at = measure.lock_time(ref_edges, errors, LOCK_BAND, hold=HOLD_CYCLES)
    print(f"wall_s = {time.time() - started:.0f}")
    if lock_at is None:
        print("settle: the loop did not settle within 20 ps of its final error and hold it "
              f"for {HOLD_CYCLES} cycles", file=sys.stderr)
        return 1

    # lock window held, trim at rest, model followed
    problems = []
    if model_pct > MODEL_SHARE:
        problems.append(f"the model differs from the run by {model_pct:.1f} % of the step")
    if not measure.within_lock_band(final, LOCK_BAND, explained):
        problems.append(f"the final error of {final * 1e12:.1f} ps lies outside "
                        f"{LOCK_BAND * 1e12:.0f} ps plus the {abs(explained) * 1e12:.1f} ps "
                        "that the pump explains")
    if not np.all(inwin_end):
        problems.append("INWIN did not hold over the last 64 cycles")
    if saturated[-1] > vdd / 2:
        problems.append("the trim saturated")
    if not held_code:
        problems.append("the trim was still stepping in the last 64 cycles")
    if problems:
        print("settle: " + ", ".join(problems), file=sys.stderr)
        return 1
    print(f"lock_us = {(lock_at - ref_edges[0]) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"settle: {err}", file=sys.stderr)
        sys.exit(1)
