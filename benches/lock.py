#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lock.py  Whole transistor loop locking with the trim acting
# ----------------------------------------------------------------------------
"""The whole loop in transistors at one corner, with the trim logic acting
through d_cosim, from a preset start. The band is the one the search picks
on the loaded oscillator's own tuning curves. REF leads FB by 275 ps, and
the filter starts below the lock voltage by the offset that the
phase-domain model gives to cancel the loop's slow mode. The DAC starts two
codes off the code where the pump's net charge at zero skew changes sign,
found from the codes about 8 only. REF and the phase errors are read at the
PFD's REF pin (REFI, after refin).

Prints lock_us, power_mw over the last 64 locked cycles, the DAC code
sequence and the wall time. Run by signoff (bench lock) or alone:
    python3 benches/lock.py --corner tt --dir build/lock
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
from model import measure, phase_domain  # noqa: E402

PHASE_ERROR = 275e-12
LOCK_BAND = 20e-12
HOLD_CYCLES = 64
BLOCK_LENGTH = 8
CODE_OFFSET = 2
ICP = 150e-6

# The run ends once 64 cycles can follow a lock as late as the model's own
# 0.22 us, seven cycles later than the 0.173 us of the CI run of fcd5cf5.
RUN_TIME = 0.65e-6

# free runs for the preset
FREE_TIME = 32e-9
FREE_WINDOW = 8e-9
START_AFTER = 16e-9
PRESET_TOLERANCE = 5e-5



# ---- pump charge at zero skew, code by code

CODE_CYCLES = 4
LEAD_IN = 30e-9

# codes run first about the rest, then ZERO_EXTEND more at a time
ZERO_CODES = (7, 8, 9)
ZERO_EXTEND = 2


VARACTOR_STAND_IN = 250e-15


def zero_skew_deck(vctrl, setting=solver.EDGE, codes=range(16), fb_advance=0.0):
    """PFD, pump, DAC and filter with REF through refin and FB through the
    divider's last stage, FB's source `fb_advance` ahead of REF's so that
    the pins meet (loop.pin_skew); the DAC walks through `codes`, CODE_CYCLES
    REF cycles a code, after a lead-in at the first code that lets the bias
    and VBP settle."""
    codes = list(codes)
    t_code = CODE_CYCLES * loop.T_REF
    pulse = f"30p 30p {loop.T_REF / 2 - 30e-12:.6e} {loop.T_REF:.6e})"
    body = [f".include {loop.FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
            "Ven ensrc 0 {vdd}", "Xden vddl 0 ensrc en driver",
            f"Vclk clksrc 0 pulse(0 {{vdd}} 1n {pulse}",
            f"Vfb fbsrc 0 pulse(0 {{vdd}} {1e-9 - fb_advance:.6e} {pulse}",
            *loop.ref_input("clksrc", "ref", "refi"), *loop.fb_input("fbsrc", "fb")]
    for bit in range(4):
        points = []
        for index, code in enumerate(codes):
            level = "{vdd}" if code >> bit & 1 else "0"
            start = LEAD_IN + index * t_code
            points.append(f"{start + 1e-12:.6e} {level} {start + t_code - 50e-12:.6e} {level}")
        first = "{vdd}" if codes[0] >> bit & 1 else "0"
        body += [f"Vd{bit} d{bit}src 0 pwl(0 {first} " + " ".join(points) + ")",
                 f"Xdd{bit} vddl 0 d{bit}src d{bit} driver"]
    body += ["Xbias vdda 0 en icp ivco idiv1 idiv2 idiv3 ic2c ibuf icmp bias",
             "Xpfd vdda 0 en refi fb up upb dn dnb pfd",
             "Xcp  vdda 0 en icp up upb dn dnb pup vbp vcp cp",
             "Xdac vdda 0 vbp d0 d1 d2 d3 pup dac",
             "Xlpf 0 vcp vctrl lpf",
             "Cwup up 0 10f", "Cwdn dn 0 10f", f"Cvar vctrl 0 {VARACTOR_STAND_IN:.4e}",
             f".ic v(vctrl)={vctrl:.4f} v(vcp)={vctrl:.4f} v(xlpf.zero)={vctrl:.4f}"]
    title = "pump charge at zero skew, code by code"
    tstop = LEAD_IN + len(codes) * t_code
    vectors = ["v(xlpf.zero)", "v(vcp)", "v(vctrl)"]
    edges = 1e-9 + loop.T_REF * np.arange(int(tstop / loop.T_REF))
    return setting.deck(title, body, tstop, vectors, "zero.dat", edges), t_code


def zero_code(run_dir, vctrl, filt, setting=solver.EDGE):
    """Zero-skew code, with the filter's charge from its fitted values."""
    return measure.zero_skew_code(zero_charges(run_dir, vctrl, filt, setting))


def zero_charges(run_dir, vctrl, filt, setting=solver.EDGE):
    """Net pump charge a cycle at zero skew for codes 0 to 15 (printed)."""
    found = charges_at_codes(run_dir, vctrl, filt, range(16), setting)
    charges = np.array([found[code] for code in range(16)])
    print("zero_skew_charge_fc: " + " ".join(f"{q * 1e15:.2f}" for q in charges))
    return charges


def charges_at_codes(run_dir, vctrl, filt, codes, setting=solver.EDGE):
    """Net pump charge a cycle at zero skew for each of `codes`, by code."""
    codes = list(codes)
    advance = loop.pin_skew(run_dir, setting)
    text, t_code = zero_skew_deck(vctrl, setting, codes, advance)
    ngspice.run(text, run_dir, "zero")
    times, (zero, vcp, vctl) = measure.read_wrdata(pathlib.Path(run_dir) / "zero.dat", 3)
    charge = filt.c1 * zero + filt.c2 * vcp + (filt.c3 + VARACTOR_STAND_IN) * vctl
    charges = {}
    for index, code in enumerate(codes):
        # skip the first cycle of each code, where the DAC settles
        start = LEAD_IN + index * t_code + 1.5 * loop.T_REF
        stop = LEAD_IN + (index + 1) * t_code - 0.5 * loop.T_REF
        cycles = (stop - start) / loop.T_REF
        charges[code] = (np.interp(stop, times, charge) - np.interp(start, times, charge)) / cycles
    return charges


def nearest_zero(charges):
    """Code whose zero-skew charge lies nearest zero, from adjacent codes (a
    dict by code), and the codes still to run when the sign change lies
    outside them."""
    codes = sorted(charges)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes {codes} are not adjacent")
    values = np.array([charges[code] for code in codes])
    if not np.all(np.isfinite(values)):
        raise ValueError("charges hold a non-finite value")
    if np.any(np.diff(values) <= 0):
        raise ValueError("the net charge does not rise with the DAC code")
    above = [code for code in codes if charges[code] > 0]
    if above and above[0] > codes[0]:
        code = above[0]
        return (code if abs(charges[code]) < abs(charges[code - 1]) else code - 1), []
    more = (range(max(codes[0] - ZERO_EXTEND, 0), codes[0]) if above
            else range(codes[-1] + 1, min(codes[-1] + ZERO_EXTEND, 15) + 1))
    if not more:
        raise ValueError("the net charge does not change sign inside the DAC range")
    return None, list(more)


def zero_code_near(run_dir, vctrl, filt, codes=ZERO_CODES, setting=solver.EDGE):
    """Zero-skew code from charges taken about ZERO_CODES only (printed).

    Each deck runs the adjacent codes that span the missing ones, and the
    search widens until the sign change lies inside."""
    charges = {}
    more = list(codes)
    while more:
        found = charges_at_codes(run_dir, vctrl, filt, range(min(more), max(more) + 1), setting)
        charges.update({code: charge for code, charge in found.items() if code not in charges})
        code, more = nearest_zero(charges)
    print("zero_skew_charge_fc: " + " ".join(f"{code}:{charge * 1e15:.2f}"
                                             for code, charge in sorted(charges.items())))
    return code


def preset_code(settled, offset=CODE_OFFSET):
    """`offset` codes from the settled code, or the other way where that
    leaves the range."""
    preset = settled + offset
    return preset if 0 <= preset <= 15 else settled - offset


# ---- preset from free runs with the closed deck's parts and options

def preset_start(run_dir, band, v_search, kvco, offset, logic):
    """Lock voltage to PRESET_TOLERANCE and the free run at the start voltage.

    The first run sits at the search's lock voltage and the second near the
    start, `offset` below the lock voltage; the line through both gives the
    lock voltage. A third run is made at the start when the second missed it."""
    def run(vctrl, name):
        return loop.free_run(run_dir, band, vctrl, tstop=FREE_TIME, logic=logic,
                             window=FREE_WINDOW, name=name)

    _, f_search = run(v_search, "free_search")
    v_start = v_search - (f_search - loop.F_TARGET) / kvco - offset
    fb_edges, f_start = run(v_start, "free_start")
    slope = (f_search - f_start) / (v_search - v_start)
    if slope <= 0:
        raise loop.BenchError(f"the oscillator does not rise with VCTRL between "
                              f"{v_start:.4f} and {v_search:.4f} V")
    v_lock = v_start + (loop.F_TARGET - f_start) / slope
    if abs(slope * (v_lock - offset - v_start)) / loop.F_TARGET > PRESET_TOLERANCE:
        v_start = v_lock - offset
        fb_edges, f_start = run(v_start, "free_start")
    return v_lock, v_start, fb_edges, f_start, slope


def window_frequency(times, tp, tn, start, stop):
    rises = measure.edges(times, tp - tn, 0.0, "rise")
    rises = rises[(rises > start) & (rises < stop)]
    if len(rises) < 10:
        raise loop.BenchError(f"fewer than 10 oscillator cycles between {start * 1e9:.1f} "
                              f"and {stop * 1e9:.1f} ns")
    return (len(rises) - 1) / (rises[-1] - rises[0])


# ---- closed loop

def closed_deck(run_dir, band, vctrl, t_ref, preset, run_time):
    enables = dict(loop.RUN_ENABLES, EN_PFD=t_ref - 2e-9)
    cycles = int(run_time / loop.T_REF) + 2
    logic = loop.trim_lines(run_dir, BLOCK_LENGTH, release=t_ref - 1e-9, preset=preset)
    body = loop.loop_body(band, vctrl, enables, ref=(t_ref, cycles), logic=logic)
    vectors = [f"v({loop.REF_PIN})", "v(FB)", "v(VCTRL)", "i(VDDA)", "v(D0)", "v(D1)",
               "v(D2)", "v(D3)", "v(ARB)", "v(INWIN)", "v(xpll.TP)", "v(xpll.TN)"]
    text = loop.deck(f"lock band {band} at {vctrl:.4f} V", body, t_ref + run_time, vectors,
                     "lock.dat")
    return text, len(vectors)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/lock"))
    parser.add_argument("--run-us", type=float, default=RUN_TIME * 1e6)
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, ngspice.CELLS)
    loop.hold_bias(run_dir)
    vdd, _ = ngspice.corner_vdd_temp(args.corner)
    run_time = args.run_us * 1e-6
    print(f"solver: {solver.describe()}")

    # band, lock voltage and settled code
    result, _ = loop.find_lock_point(run_dir)
    print(f"band = {result.band}")
    print(f"search_vctrl_v = {result.lock_voltage:.4f}")
    print(f"kvco_mhz_per_v = {result.kvco / 1e6:.1f}")
    filt = loop.fitted_filter(run_dir)
    settled = zero_code_near(run_dir, result.lock_voltage, filt)
    preset = preset_code(settled)
    print(f"zero_skew_code = {settled}")
    print(f"preset_code = {preset}")

    # slow-mode offset from the phase-domain model
    load = loop.varactor_load(run_dir, result.band, result.lock_voltage)
    loaded = filt.loaded(load)
    offset = phase_domain.slow_mode_offset(loaded, ICP, result.kvco, PHASE_ERROR)
    bandwidth, margin = phase_domain.margins(loaded, ICP, result.kvco)
    print(f"vctrl_load_ff = {load * 1e15:.0f}")
    print(f"filter_fit: R1 {filt.r1 / 1e3:.2f} kohm, C1 {filt.c1 * 1e12:.2f} pF, "
          f"C2 {filt.c2 * 1e12:.3f} pF, R2 {filt.r2 / 1e3:.2f} kohm, C3 {filt.c3 * 1e12:.3f} pF")
    print(f"model_bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"model_pm_deg = {margin:.1f}")
    print(f"model_offset_mv = {offset * 1e3:.2f}")

    # preset start from free runs with the logic in reset
    free_logic = loop.trim_lines(run_dir, BLOCK_LENGTH, release=None)
    v_lock, v_start, fb_edges, f_start, slope = preset_start(
        run_dir, result.band, result.lock_voltage, result.kvco, offset, free_logic)
    print(f"preset_vctrl_v = {v_lock:.5f}")
    print(f"start_vctrl_v = {v_start:.5f}")
    print(f"start_offset_mv = {(v_lock - v_start) * 1e3:.2f}")
    print(f"free_kvco_mhz_per_v = {slope / 1e6:.1f}")
    print(f"free_running_ghz = {f_start / 1e9:.6f}")
    delay = loop.ref_driver_delay(run_dir, "free_search")
    print(f"ref_driver_delay_ps = {delay * 1e12:.1f}")
    t_ref = loop.first_ref_edge(fb_edges, PHASE_ERROR, after=START_AFTER, delay=delay)

    # closed loop
    text, count = closed_deck(run_dir, result.band, v_start, t_ref, preset, run_time)
    log = ngspice.run(text, run_dir, "lock", timeout=4 * 3600)
    ngspice.check_reversals(log)
    times, waves = measure.read_wrdata(run_dir / "lock.dat", count)
    ref, fb, vctl, idd, d0, d1, d2, d3, arb, inwin, tp, tn = waves

    # the preset holds in the closed deck
    free_times, (_, free_tp, free_tn, _) = measure.read_wrdata(run_dir / "free_start.dat", 4)
    window = (t_ref - 2e-9 - FREE_WINDOW, t_ref - 2e-9)
    f_free = window_frequency(free_times, free_tp, free_tn, *window)
    f_closed = window_frequency(times, tp, tn, *window)
    mismatch = f_closed / f_free - 1
    print(f"preset_first_cycles_ghz = {f_free / 1e9:.6f}")
    print(f"closed_first_cycles_ghz = {f_closed / 1e9:.6f}")
    print(f"preset_mismatch_ppm = {mismatch * 1e6:.2f}")
    if abs(mismatch) > PRESET_TOLERANCE:
        raise loop.BenchError(f"the closed run's first cycles differ from its preset run by "
                              f"{mismatch * 1e6:.1f} ppm")

    ref_edges = measure.edges(times, ref, vdd / 2, "rise")
    fb_edges = measure.edges(times, fb, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges, period=loop.T_REF)
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"least_error_ps = {np.min(errors) * 1e12:.1f}")
    print(f"final_error_ps = {np.mean(errors[-8:]) * 1e12:.2f}")
    np.savetxt(run_dir / "phase_error.csv", np.column_stack([ref_edges, errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")

    # DAC code at every REF edge
    loop.print_codes(ref_edges, times, (d0, d1, d2, d3), vdd)
    print(f"inwin_last_64 = {np.mean(np.interp(ref_edges[-HOLD_CYCLES:], times, inwin) > vdd / 2):.3f}")

    # model beside the run
    predicted = phase_domain.response(loaded, ICP, result.kvco, errors[0], v_lock - v_start,
                                      ref_edges - ref_edges[0])
    outside = np.flatnonzero(np.abs(predicted) > LOCK_BAND)
    model_lock = ref_edges[outside[-1] + 1] if outside.size else ref_edges[0]
    print(f"model_least_error_ps = {np.min(predicted) * 1e12:.1f}")
    print(f"model_lock_us = {(model_lock - ref_edges[0]) * 1e6:.3f}")

    # lock and power
    lock_at = measure.lock_time(ref_edges, errors, LOCK_BAND, hold=HOLD_CYCLES)
    print(f"wall_s = {time.time() - started:.0f}")
    if lock_at is None:
        print("lock: the loop did not settle within 20 ps of its final error and hold it "
              f"for {HOLD_CYCLES} cycles", file=sys.stderr)
        return 1
    stop = ref_edges[-1]
    start = stop - HOLD_CYCLES * loop.T_REF
    if start < lock_at:
        print("lock: fewer than 64 locked cycles to measure power", file=sys.stderr)
        return 1
    held = (times >= start) & (times <= stop)
    print(f"spare_cycles = {int(round((start - lock_at) / loop.T_REF))}")
    print(f"lock_vctrl_v = {np.mean(vctl[held]):.5f}")
    power = measure.average_power(times, -idd, vdd, start, stop)
    print(f"lock_us = {(lock_at - ref_edges[0]) * 1e6:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"lock: {err}", file=sys.stderr)
        sys.exit(1)
