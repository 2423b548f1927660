#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py  Pump trim, static phase error and reference spurs
# ----------------------------------------------------------------------------
import argparse
import os
import pathlib
import sys
import time
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import loop     # noqa: E402
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure, phase_domain, search, trim_rule  # noqa: E402

CELLS = ["bias", "pfd", "cp", "dac", "lpf", "vco", "coil", "cml_div2", "outbuf",
         "refdiv", "sarb", "lockwin"]

ICP = 150e-6
BLOCK_LENGTH = 64

# ---- servo and run length
FIRST_EDGE = 2e-9
WARM_CYCLES = 6
FIRST_PAIRS = 3
LATER_PAIRS = 3
PREDICTED_PAIRS = 2
RETRY_PAIRS = 2
SERVO_GAIN = 0.8
SLOPE_GUESS = ICP
SLOPE_SPREAD = 0.5e-12
STEP_SLOPE = 2 * ICP
SERVO_RESIDUAL = 0.25e-12
SERVO_RETRIES = 3
MAX_BLOCKS = 48
MAX_PROBES = 6

# Error at which the arbiter is taken to change its decision until the codes
# run bracket it. In the CI samples it mostly changed between +1 and +5 ps.
ARBITER_GUESS = 3e-12

# ---- band search
LOCK_VOLTAGES = (0.25, 0.45, 0.65, 0.85)

# The soft FB source edge is within 0.3 % of its levels 32 ps from its middle.
FB_SOURCE_HALF = 32e-12

VECTORS = ["v(REF)", "v(FB)", "i(Vsense)", "v(ARB)", "v(CLK75)", "v(shift)", "v(UP)"]


@dataclass
class OscillatorPoint:
    band: int
    vctrl: float
    kvco: float
    load: float
    filt: phase_domain.Filter


@dataclass
class CodeResult:
    error: float            # FB edge less REF edge at the PFD pins (s)
    residual: float         # change of that error from the pair before (s)
    spur: float             # dBc at 150 MHz
    spur_half: float        # dBc at 75 MHz
    decisions: list         # ARB levels of the settled cycles
    slope: float            # net charge a cycle against error (A), None if not seen
    shift: float            # FB source offset in the last pair (s)
    width: float            # UP pulse width over the last pair (s)
    ringing: bool = False   # the servo's last two moves had opposite signs
    charge: float = 0.0     # net charge a cycle in the last pair (C)
    pairs: list = field(default_factory=list)  # (error, charge a cycle) of each pair


@dataclass
class Walk:
    code: int
    sequence: list
    saturated: bool
    results: dict = field(default_factory=dict)
    start: int = trim_rule.MID_CODE


# ---- oscillator side

def lock_point(run_dir, voltages=LOCK_VOLTAGES):
    """The band search on the loaded oscillator, each tuning point simulated
    only when the search needs it (search.point_search)."""
    try:
        result = search.point_search(
            voltages, lambda band, index: loop.tuning_point(run_dir, band, float(voltages[index])),
            target=loop.F_TARGET)
    except ValueError as err:
        raise loop.BenchError(str(err)) from None
    if result.search_failed:
        raise loop.BenchError(f"band search failed, bands visited {result.visited}")
    return result


def oscillator_point(run_dir):
    result = lock_point(run_dir)
    load = loop.varactor_load(run_dir, result.band, result.lock_voltage)
    filt = loop.fitted_filter(run_dir)
    return OscillatorPoint(result.band, result.lock_voltage, result.kvco, load, filt)


# ---- pump side with the phase servo

def cell_lines(vctrl, load):
    return [
        "Xbias   vdda 0 en I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP bias",
        "Xpfd    vdda 0 en REF FB UP UPB DN DNB pfd",
        "Xcp     vdda 0 en I_CP UP UPB DN DNB PUP VBP VCP cp",
        "Xdac    vdda 0 VBP D0 D1 D2 D3 PUP dac",
        "Vsense  VCP vcpf 0",
        "Xlpf    0 vcpf VCTRL lpf",
        f"Cvar    VCTRL 0 {load:.4e}",
        "Xrefdiv vdda 0 REF CLK75 refdiv",
        "Xsarb   vdda 0 CLK75 UP DN ARB sarb",
        "Xlock   vdda 0 REF FB UP DN INWIN REFOK lockwin",
        "Rvco I_VCO vdda 30k", "Rdiv1 I_DIV1 vdda 30k", "Rdiv2 I_DIV2 vdda 30k",
        "Rdiv3 I_DIV3 vdda 30k", "Rc2c I_C2C vdda 30k", "Rbuf I_BUF vdda 30k",
        "Rcmp I_CMP vdda 30k",
        "CWup UP 0 10f", "CWdn DN 0 10f", "CWupb UPB 0 5f", "CWdnb DNB 0 5f",
        "CWfb FB 0 10f", "CWref REF 0 10f", "CWclk CLK75 0 5f", "CWvcp VCP 0 5f",
        "CWvctrl VCTRL 0 5f", "CWpup PUP 0 5f", "CWvbp VBP 0 5f", "CWarb ARB 0 5f",
        "CWinwin INWIN 0 5f", "CWrefok REFOK 0 5f",
        f".ic v(VCTRL)={vctrl:.5f} v(vcpf)={vctrl:.5f} v(xlpf.zero)={vctrl:.5f}",

        # Without these hints the DC operating point failed on one mismatch draw at
        # fast, and the transient op that stood in for it started the servo 175 ps
        # from its zero.
        ".nodeset v(VBP)=0.7 v(I_CP)=0.7 v(PUP)=0.73 v(xcp.vbn)=0.36 v(xcp.sink)=0.2",
        f"+ v(xcp.dummy)={vctrl:.4f} v(xcp.amp)=0.45 v(xcp.mirn)=0.85 v(xcp.mirp)=0.37 "
        "v(xcp.tailp)=0.9",
    ]


def pump_deck(point, code, shift, setting, cycles, slope=SLOPE_GUESS, hints=()):
    """REF from a pulse source and FB from the servo, each through a driver.

    The servo integrates the pump's current into the filter from the end of
    the warm-up and moves FB by SERVO_GAIN of the skew that the charge asks
    for. It updates once every pair of REF cycles, in the middle of the
    pair's second cycle, because the arbiter is armed on alternate cycles and
    its load makes the charge alternate. A servo that moved every cycle would
    turn that 75 MHz pattern into FB jitter that the real loop filters out.
    The charge of a cycle rises by 30 to 230 uA for each second of skew near
    its zero (tt nominal and a slow sample), so the gain takes the slope
    fitted to the runs before.

    The charge of the first pairs after start-up was off by up to 0.1 fC a
    cycle, several ps of skew at tt, so the servo starts after six warm-up
    cycles. These run at the coarse step without edge breakpoints because
    their edges and charge are not used."""
    period = loop.T_REF
    gain_ps_per_v = SERVO_GAIN / (2 * slope)
    gate = FIRST_EDGE + (WARM_CYCLES - 0.5) * period
    track = FIRST_EDGE + (WARM_CYCLES - 0.75) * period
    tstop = FIRST_EDGE + (cycles - 0.25) * period
    body = [f".include {loop.FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
            "Ven ensrc 0 {vdd}", "Ren ensrc en 1k"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        body += [f"Vd{bit} d{bit}src 0 {level}", f"Rd{bit} d{bit}src D{bit} 1k"]
    body += [
        f"Vref refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE - 15e-12:.6e} 30p 30p "
        f"{period / 2 - 30e-12:.6e} {period:.6e})",
        "Xdref vddl 0 refsrc REF driver",

        # servo, charge in volts of 1 pF and skew in volts of 1 ps
        f"Vgate gate 0 pwl(0 0 {gate:.6e} 0 {gate + 10e-12:.6e} 1)",
        "Bcharge 0 charge I = v(gate)*i(Vsense)",
        "Ccharge charge 0 1p", "Rcharge charge 0 1e12",
        f"Vtrack track 0 pulse(0 1 {track:.6e} 10p 10p {period / 2:.6e} {2 * period:.6e})",
        "Bheld 0 held I = 1e-2*v(track)*(v(charge) - v(held))",
        "Cheld held 0 1p", "Rheld held 0 1e12",
        f"Bshift shift 0 V = {shift * 1e12:.4f} - {gain_ps_per_v:.4e}*v(held)",

        # soft edges of about 24 ps, like the REF source's, ahead of the driver
        f"Bfb fbsrc 0 V = {{vdd}}/2*(1 + tanh(100*sin(6.283185307*"
        f"(time - {FIRST_EDGE:.6e} - 1e-12*v(shift))/{period:.6e})))",
        "Xdfb vddl 0 fbsrc FB driver",
    ]
    body += cell_lines(point.vctrl, point.load)
    body += list(hints)
    edges = FIRST_EDGE + period * np.arange(WARM_CYCLES, cycles)
    text = setting.deck(f"pump side at code {code}", body, tstop, VECTORS, "pump.dat", edges)
    return text, VECTORS, edges


def run_code(run_dir, point, code, shift, setting, vdd, pairs, slope=SLOPE_GUESS):
    """Static error, spurs and ARB decisions at one code, the servo settled."""
    cycles = WARM_CYCLES + 2 * pairs
    stored = run_dir / f"pump{code}.nodeset"
    hints = stored.read_text().splitlines() if stored.is_file() else []
    started = time.time()
    while True:
        text, vectors, edges = pump_deck(point, code, shift, setting, cycles, slope, hints)
        try:
            log = ngspice.run(text, run_dir, f"pump{code}")
            break
        except ngspice.SimulationError as err:
            if not (hints and "source stepping failed" in str(err)):
                raise
        print(f"code {code}: no operating point from the stored nodesets, run again without",
              flush=True)
        hints = []
    if not stored.is_file():
        stored.write_text("\n".join(nodeset_lines(log)) + "\n")
    times, (ref, fb, current, arb, clock, fb_shift, up) = measure.read_wrdata(
        run_dir / "pump.dat", len(vectors))
    (run_dir / "pump.dat").rename(run_dir / f"pump{code}.dat")

    # FB source edges inside the edge windows
    leading = float(np.min(np.interp(edges, times, fb_shift))) * 1e-12
    if setting.spacing and leading - FB_SOURCE_HALF < setting.start:
        raise loop.BenchError(f"code {code}: the FB source edge {leading * 1e12:+.1f} ps from "
                              f"REF leaves the edge window, which opens at "
                              f"{setting.start * 1e12:+.0f} ps")

    # error of the last two pairs, each pair under one servo value
    ref_edges = measure.edges(times, ref, vdd / 2, "rise")
    fb_edges = measure.edges(times, fb, vdd / 2, "rise")
    errors = measure.phase_errors(ref_edges, fb_edges, period=loop.T_REF)
    if errors.size != cycles:
        raise loop.BenchError(f"code {code}: {errors.size} REF edges paired, {cycles} expected")
    error = measure.static_phase_error(ref_edges, fb_edges, cycles=2, period=loop.T_REF)
    before = measure.static_phase_error(ref_edges[:-2], fb_edges, cycles=2, period=loop.T_REF)

    # charge against error over the servo's pairs
    charges = measure.cycle_charges(times, current, ref_edges[WARM_CYCLES:])
    pair_errors = errors[WARM_CYCLES:].reshape(-1, 2).mean(axis=1)
    pair_charges = charges.reshape(-1, 2).mean(axis=1)
    points = [(float(e), float(q)) for e, q in zip(pair_errors, pair_charges)]
    seen = charge_slope(points)

    # the last pair, ending a quarter cycle after its second edge
    frequencies = [loop.F_REF, loop.F_REF / 2]
    _, z21 = phase_domain.impedances(point.filt.loaded(point.load), frequencies)
    stop = ref_edges[-1] + loop.T_REF / 4
    spur = measure.spur_dbc(times, current, stop - 2 * loop.T_REF, loop.T_REF, z21[0],
                            point.kvco, cycles=2)
    spur_half = measure.spur_dbc(times, current, stop - 2 * loop.T_REF, 2 * loop.T_REF,
                                 z21[1], point.kvco)

    # decisions of the armed edges in the last two pairs, read from the latch
    # while CLK75 is low
    last = ref_edges[-4:]
    armed = last[np.interp(last, times, clock) > vdd / 2]
    if armed.size != 2:
        raise loop.BenchError(f"code {code}: CLK75 armed {armed.size} of the last 4 REF edges")
    decisions = list(measure.sampled_levels(times, arb, armed + 0.7 * loop.T_REF, vdd))
    final_shift = float(np.interp(ref_edges[-1], times, fb_shift)) * 1e-12
    moves = np.diff(np.interp(ref_edges[WARM_CYCLES::2], times, fb_shift))
    ringing = bool(moves.size >= 2 and moves[-1] * moves[-2] < 0)
    width = measure.pulse_width(times, up, vdd / 2, ref_edges[-2] - loop.T_REF / 4, stop)
    print(f"run at code {code}: {pairs} pairs from {shift * 1e12:+.2f} ps at "
          f"{slope * 1e6:.0f} uA, residual {(error - before) * 1e12:+.3f} ps, "
          f"{time.time() - started:.0f} s", flush=True)
    return CodeResult(error, error - before, spur, spur_half, decisions, seen, final_shift,
                      width, ringing, points[-1][1], points)


def nodeset_lines(log):
    """.nodeset lines holding the initial transient solution of a run's log.

    The first run at a code finds its operating point by gmin and source
    stepping, which takes about 7 s. A retry at the same code starts from
    its node voltages and converges directly, to within tens of microvolts
    of the same point. The servo's shift follows the retry's start, so it is
    left free. Nodesets from another code are never used, because the DAC
    bits then disagree with them and at tt sample 1 the operating point
    was lost."""
    lines, started = [], False
    for line in log.split("Initial Transient Solution", 1)[-1].splitlines():
        fields = line.split()
        if fields[:1] == ["Node"]:
            started = True
            continue
        if started and not fields:
            break
        if (started and len(fields) == 2 and "#" not in fields[0]
                and fields[0][0] != "-" and fields[0] != "shift"):
            lines.append(f"v({fields[0]})={float(fields[1]):.6g}")
    if "Initial Transient Solution" not in log or not lines:
        return []
    return [(".nodeset " if k == 0 else "+ ") + " ".join(lines[k:k + 6])
            for k in range(0, len(lines), 6)]


def charge_slope(pairs):
    """Net charge a cycle against error (A) fitted to (error, charge) pairs
    that span more than SLOPE_SPREAD, else None."""
    if len(pairs) < 2:
        return None
    errors, charges = np.array(pairs).T
    if np.ptp(errors) <= SLOPE_SPREAD:
        return None
    return float(np.polyfit(errors, charges, 1)[0])


def asked(found):
    """+1 when both decisions ask for more UP current, -1 when both ask for
    less, 0 when they differ."""
    if all(found.decisions):
        return 1
    if not any(found.decisions):
        return -1
    return 0


def predicted_errors(currents, results):
    """Static error (s) at every code from the UP-current sweep.

    The error at code 8 moves by the charge that the code adds in one UP
    pulse over STEP_SLOPE. That slope gives the step a code to within 15 %
    at tt and slow, where the servo's own charge slope differs eightfold.
    Once a second code has run, the gain is fitted to the codes run instead,
    held within half and twice the pulse width's. In tt sample 4 code 8 ran
    from a failed operating point, and the fit through it and code 7 gave a
    seventh of the step, which sent the next probe to code 0."""
    fallback = results[trim_rule.MID_CODE]
    added = currents - currents[trim_rule.MID_CODE]
    others = [code for code in results if code != trim_rule.MID_CODE]
    gain = fallback.width / STEP_SLOPE
    if others:
        steps = np.array([added[code] for code in others])
        moves = np.array([results[code].error - fallback.error for code in others])
        gain = float(np.clip(-steps @ moves / (steps @ steps), gain / 2, 2 * gain))
    return fallback.error - gain * added


def decision_threshold(results):
    """Error (s) at which the arbiter is taken to change its decision:
    ARBITER_GUESS, held between the largest error of the codes run that ask
    for less UP current and the least of those that ask for more."""
    below = [found.error for found in results.values() if asked(found) < 0]
    above = [found.error for found in results.values() if asked(found) > 0]
    low, high = max(below, default=-np.inf), min(above, default=np.inf)
    if low >= high:
        return 0.0
    return float(np.clip(ARBITER_GUESS, low, high))


def next_probe(errors, direction, start, beyond, threshold=0.0):
    """Farthest code past `start` that the predicted errors say still asks
    in `direction`, short of `beyond` (the nearest code known to ask
    otherwise); the middle code of that gap when the prediction stops short.
    A code asks for more UP current when its error lies above `threshold`."""
    limit = beyond if beyond is not None else (trim_rule.TOP_CODE + 1 if direction > 0 else -1)
    candidate = start
    for code in range(start + direction, limit, direction):
        if direction * (errors[code] - threshold) <= 0:
            break
        candidate = code
    if candidate == start and beyond is not None and abs(beyond - start) > 1:
        candidate = (start + beyond) // 2
    return candidate


def walk_start(result, results, currents):
    """Code from which the walk gives the same codes as a walk from code 8.

    The walk from code 8 steps through every code that asks the same way as
    code 8 until one does not. The UP current rises with every code, so the
    error of each code lies between those of its neighbours, and a code
    between two that ask one way asks that way too. Probes at the codes that
    the UP-current sweep predicts find the farthest code known to ask the
    same way as code 8, and the walk starts there. A code is predicted to
    ask the other way once its error passes the arbiter's threshold, which
    lies a few ps above zero, so the first probe is mostly the settled code
    or its neighbour."""
    direction = asked(result(trim_rule.MID_CODE))
    if direction == 0:
        return trim_rule.MID_CODE
    start, beyond = trim_rule.MID_CODE, None
    for _ in range(MAX_PROBES):
        code = next_probe(predicted_errors(currents, results), direction, start, beyond,
                          decision_threshold(results))
        if code == start:
            break
        if asked(result(code)) == direction:
            start = code
        else:
            beyond = code

    # errors of the codes run must fall with the code
    codes = sorted(results)
    errors = [results[code].error for code in codes]
    if np.any(np.diff(errors) >= 0):
        print("walk_start: the errors of codes " + " ".join(str(c) for c in codes)
              + " do not fall with the code, so the walk starts at code 8")
        return trim_rule.MID_CODE
    return start


def trim_walk(run_dir, point, setting, vdd=None, start=trim_rule.MID_CODE, currents=None):
    """Close the trim rule around the pump side, one run for each code visited.

    Without noise the arbiter repeats its settled decisions on every CLK75
    cycle, so each code is simulated once and its decisions, repeated, fill
    the rule's blocks. Given the UP currents of codes 0 to 15, the walk
    starts at the code found by walk_start instead of `start`."""
    if vdd is None:
        vdd, _ = ngspice.corner_vdd_temp()
    if run_dir is not None:
        for stale in pathlib.Path(run_dir).glob("pump*.nodeset"):
            stale.unlink()
    results = {}
    slope = SLOPE_GUESS

    def predicted(code):
        """FB shift to start from, extrapolated from the codes run nearest to
        `code`: a line through two, a parabola through three.

        The shift is taken from the nearest run's own servo, not from its error
        at the pins, because the REF and FB drivers differ by a few ps in a
        mismatch sample. With one code run, the UP-current sweep gives the
        change of error. The error's step grows by up to 0.4 ps a code at
        slow, which a line carries into a servo retry. Each run's last pair is
        carried to zero charge along the fitted slope first."""
        if not results:
            return 0.0
        codes = sorted(results, key=lambda run: abs(run - code))[:3]
        nearest = results[codes[0]]
        settled = nearest.shift - nearest.charge / slope
        if len(codes) < 2:
            if currents is None:
                return settled
            errors = predicted_errors(currents, results)
            return settled + errors[code] - errors[codes[0]]
        errors = [results[run].error - results[run].charge / slope for run in codes]
        fit = np.polyfit(codes, errors, len(codes) - 1)
        return settled + float(np.polyval(fit, code)) - errors[0]

    def result(code):
        nonlocal slope
        if code not in results:
            # A code next to one already run starts its servo within a fraction
            # of a ps and settles in fewer pairs.
            if not results:
                pairs = FIRST_PAIRS
            elif len(results) < 2 or min(abs(code - run) for run in results) > 1:
                pairs = LATER_PAIRS
            else:
                pairs = PREDICTED_PAIRS
            found = run_code(run_dir, point, code, predicted(code), setting, vdd, pairs, slope)
            seen = list(found.pairs)

            # Each retry starts where the line through the code's pairs so far
            # crosses zero charge, with that line's slope. A servo that rang
            # without a fitted slope halves its gain. The first retry mostly
            # starts within 0.1 ps of the zero, so it runs two pairs, and any
            # later one runs three.
            for retry in range(SERVO_RETRIES):
                fitted = charge_slope(seen)
                if fitted and fitted > 0:
                    slope = fitted
                elif found.ringing:
                    slope *= 2
                if abs(found.residual) <= SERVO_RESIDUAL:
                    break
                start = found.shift - found.charge / slope
                pairs = RETRY_PAIRS if retry == 0 else LATER_PAIRS
                found = run_code(run_dir, point, code, start, setting, vdd, pairs, slope)
                seen += found.pairs
            fitted = charge_slope(seen)
            if fitted and fitted > 0:
                slope = fitted
            found.slope = fitted
            results[code] = found
            print(f"code {code}: error {found.error * 1e12:+.3f} ps, residual "
                  f"{found.residual * 1e12:+.3f} ps, decisions "
                  f"{''.join(str(d) for d in found.decisions)}, spur {found.spur:.1f} dBc",
                  flush=True)
        return results[code]

    if currents is not None:
        start = walk_start(result, results, np.asarray(currents, dtype=float))

    rule = trim_rule.TrimRule(BLOCK_LENGTH, preset=start)
    rule.step(0)
    history = [trim_rule.MID_CODE] * (trim_rule.DECISION_LATENCY - 1) + [rule.code]
    sequence = [rule.code]
    quiet = 0
    for n in range(MAX_BLOCKS * BLOCK_LENGTH):
        decisions = result(history[n]).decisions
        rule.step(decisions[n % len(decisions)])
        history.append(rule.code)
        if rule.code != sequence[-1]:
            sequence.append(rule.code)
            quiet = 0
        elif rule.settled or rule.saturated:
            quiet += 1
        if quiet >= 8 * BLOCK_LENGTH:
            break
    else:
        raise loop.BenchError(f"the trim did not settle within {MAX_BLOCKS} blocks "
                              f"(codes {sequence})")
    result(rule.code)
    return Walk(rule.code, sequence, rule.saturated, results, start)


# ---- UP current against code

def up_current_deck(vctrl):
    """Pump with UP held on and DN off, VCP forced to the lock voltage, the
    DAC code swept."""
    body = ["VDDA vdda 0 {vdd}", "Ven ensrc 0 {vdd}", "Ren ensrc en 1k",
            "Vup upsrc 0 {vdd}", "Rup upsrc UP 1k", "Vupb upbsrc 0 0", "Rupb upbsrc UPB 1k",
            "Vdn dnsrc 0 0", "Rdn dnsrc DN 1k", "Vdnb dnbsrc 0 {vdd}", "Rdnb dnbsrc DNB 1k",
            "Vcode code 0 8"]
    for bit in range(4):
        body += [f"Bd{bit} d{bit}src 0 V = {{vdd}}*(floor((v(code)+0.25)/{2 ** bit}) - "
                 f"2*floor((v(code)+0.25)/{2 ** (bit + 1)}))",
                 f"Rd{bit} d{bit}src D{bit} 1k"]
    body += ["Xbias vdda 0 en I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP bias",
             "Xcp   vdda 0 en I_CP UP UPB DN DNB PUP VBP VCP cp",
             "Xdac  vdda 0 VBP D0 D1 D2 D3 PUP dac",
             f"Vforce VCP 0 {vctrl:.5f}",
             "Rvco I_VCO vdda 30k", "Rdiv1 I_DIV1 vdda 30k", "Rdiv2 I_DIV2 vdda 30k",
             "Rdiv3 I_DIV3 vdda 30k", "Rc2c I_C2C vdda 30k", "Rbuf I_BUF vdda 30k",
             "Rcmp I_CMP vdda 30k"]
    return "\n".join(["* UP current against DAC code", ".include header.spice",
                      ".include cells.spice", *body, ".control", "dc Vcode 0 15 1",
                      "wrdata upcurrent.dat i(Vforce)", ".endc", ".end", ""])


def up_currents(run_dir, vctrl):
    ngspice.run(up_current_deck(vctrl), run_dir, "upcurrent")
    codes, (current,) = measure.read_wrdata(run_dir / "upcurrent.dat", 1)
    if codes.size != 16 or np.any(np.abs(codes - np.arange(16)) > 1e-6):
        raise loop.BenchError(f"UP current sweep holds codes {codes}, not 0 to 15")
    return current


# ---- bench

def main():
    parser = argparse.ArgumentParser(description="Pump trim, static phase error and spurs")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/trim"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    vdd, _ = ngspice.corner_vdd_temp(args.corner)
    print(f"solver: {solver.EDGE.describe()}")
    figures = [("seed", f"{int(os.environ.get('SIGNOFF_SEED') or 0)}")]

    # oscillator side
    point = oscillator_point(run_dir)
    figures += [("band", f"{point.band}"),
                ("lock_vctrl_v", f"{point.vctrl:.4f}"),
                ("kvco_mhz_per_v", f"{point.kvco / 1e6:.1f}"),
                ("vctrl_load_ff", f"{point.load * 1e15:.0f}")]

    # UP current rises with every code
    currents = up_currents(run_dir, point.vctrl)
    steps = np.diff(currents)
    print("up_current_ua: " + " ".join(f"{c * 1e6:.2f}" for c in currents))
    if np.any(steps <= 0):
        raise loop.BenchError(f"the UP current does not rise with every code (least step "
                              f"{np.min(steps) * 1e6:.3f} uA)")
    figures.append(("up_step_min_ua", f"{np.min(steps) * 1e6:.3f}"))

    # fallback, then the trim from code 8
    walk = trim_walk(run_dir, point, solver.EDGE, vdd, currents=currents)
    fallback = walk.results[trim_rule.MID_CODE]
    trimmed = walk.results[walk.code]
    direction = 1 if walk.start > trim_rule.MID_CODE else -1
    passed = list(range(trim_rule.MID_CODE, walk.start, direction))
    print("code_sequence: " + " ".join(str(c) for c in passed + walk.sequence))
    print("codes_run: " + " ".join(str(c) for c in walk.results))
    largest = max(abs(found.residual) for found in walk.results.values())
    if largest > SERVO_RESIDUAL:
        raise loop.BenchError(f"the servo moved FB by {largest * 1e12:.3f} ps between its "
                              f"last two pairs, more than {SERVO_RESIDUAL * 1e12:.2f} ps")
    figures += [("servo_residual_ps", f"{largest * 1e12:.3f}"),
                ("trim_saturated", f"{int(walk.saturated)}"),
                ("trim_code", f"{walk.code}"),
                ("walk_start_code", f"{walk.start}"),
                ("code_runs", f"{len(walk.results)}"),
                ("spe_fallback_ps", f"{fallback.error * 1e12:.3f}"),
                ("spur_fallback_dbc", f"{fallback.spur:.2f}"),
                ("spur75_fallback_dbc", f"{fallback.spur_half:.2f}"),
                ("spe_trim_ps", f"{trimmed.error * 1e12:.3f}"),
                ("spur_trim_dbc", f"{trimmed.spur:.2f}"),
                ("spur75_trim_dbc", f"{trimmed.spur_half:.2f}"),
                ("wall_s", f"{time.time() - started:.0f}")]
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    began = time.time()
    try:
        sys.exit(main())
    except (loop.BenchError, ngspice.SimulationError, ValueError) as err:
        print(f"wall_s = {time.time() - began:.0f}")
        print(f"trim: {err}", file=sys.stderr)
        sys.exit(1)
