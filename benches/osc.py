#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# osc.py  Loaded oscillator tuning, swing and start-up
# ----------------------------------------------------------------------------
"""Tuning curves of the eight bands on the loaded oscillator at one corner.

    python3 benches/osc.py --corner tt --dir RUN [--sweep]
"""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop                     # noqa: E402
import ngspice                  # noqa: E402
import solver                   # noqa: E402
from model import measure, search  # noqa: E402

BANDS         = 8
VOLTAGES      = np.round(np.linspace(0.25, 0.85, 7), 4)
ENDS          = VOLTAGES[[0, -1]]
TARGET_GHZ    = (4.70, 4.90)
LOCK_GHZ      = loop.F_TARGET / 1e9
FIRST_NS      = 20.0       # first point, start-up included
HOLD_NS       = 5.0        # a later point up to SHORT_STEP_V from the one before
LONG_HOLD_NS  = 12.0       # a later point further away
ENDS_HOLDS    = (20.0, 10.0)  # window ends of the sign-off run
SHORT_STEP_V  = 0.1
LOCK_SPAN_V   = 0.1        # points around the lock voltage
LOCK_RANGE_V  = (0.30, 0.80)
WINDOW_NS     = 2.0        # measured at the end of each point
RAMP_NS       = 0.2
TUNE_OHM      = 1e3
START_UA      = 16.0       # the bias budget's -20 %
START_NS      = 24.0       # start-up copy, from power-up
START_BAND    = 0          # every bank unit on the tank, the least start-up margin
MIN_EDGES     = 5
SWING_TOL_MV  = 2.0        # a flat band's swing points may differ by this much
SINK_UA       = (1.0, 100.0)  # plausible bias currents

CELLS         = ["bias", "vco", "coil", "cml_div2", "outbuf"]
SINK_PORTS    = ["ivcob", "idiv1", "ibuf"]
VECTORS       = ["v(tp)", "v(tn)", "v(outp)", "v(outn)"]
START_VECTORS = ["v(stp)", "v(stn)"]


class OscError(RuntimeError):
    pass


# ============================================================================
# Deck
# ============================================================================

def point_ends(voltages=VOLTAGES, timing=(FIRST_NS, LONG_HOLD_NS)):
    """End time (s) of every VCTRL point.

    The step from 0.25 to 0.85 V leaves the frequency 8 MHz low after 5 ns at
    slow (band 7) and within 0.2 MHz of the full sweep's 0.1 V steps after
    12 ns, so a point further than SHORT_STEP_V from the one before is held
    LONG_HOLD_NS. `timing` holds the first point's and the far point's
    holds in ns."""
    voltages = np.asarray(voltages, dtype=float)
    first, long_hold = timing
    holds = [first] + [HOLD_NS if step <= SHORT_STEP_V + 1e-9 else long_hold
                          for step in np.abs(np.diff(voltages))]
    return np.cumsum(holds) * 1e-9


def tune_source(voltages=VOLTAGES, timing=(FIRST_NS, LONG_HOLD_NS)):
    pairs = [(0.0, voltages[0])]
    for k, end in enumerate(point_ends(voltages, timing)[:-1]):
        pairs += [(end, voltages[k]), (end + RAMP_NS * 1e-9, voltages[k + 1])]
    return "pwl(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pairs) + ")"


def band_lines(band):
    body = ["VDDA vdda 0 {vdd}", "Ven ensrc 0 {vdd}", "Ren ensrc en 1k"]
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        body += [f"Vb{bit} b{bit}src 0 {level}", f"Rb{bit} b{bit}src b{bit} 1k"]
    return body


def loaded_oscillator(prefix, ivco, vctrl, sinks=None):
    """The oscillator with its real loads: stage 1 of the divider, the output
    buffer into the ADC load and the top-level wires, fed by the bias cell, or
    by ideal sinks at the bias cell's currents (`sinks`, from bias_sinks)."""
    p = prefix
    if sinks is None:
        feed = [f"X{p}bias vdda 0 en {p}icp {p}ivcob {p}idiv1 {p}idiv2 {p}idiv3 {p}ic2c {p}ibuf "
                f"{p}icmp bias"]
    else:
        feed = [f"I{p}{port} {p}{port} 0 {sinks[port]:.6e}" for port in SINK_PORTS
                if port != "ivcob" or ivco == f"{p}ivcob"]
    return feed + [
        f"X{p}vco  vdda 0 en {ivco} {vctrl} b0 b1 b2 {p}tp {p}tn {p}ct vco",
        f"X{p}coil {p}tp {p}tn {p}ct 0 coil",
        f"X{p}buf  vdda 0 en {p}ibuf {p}tp {p}tn {p}outp {p}outn outbuf",
        f"X{p}div1 vdda 0 {p}idiv1 {p}tp {p}tn {p}d1p {p}d1n cml_div2 k=2",
        f"C{p}wtp  {p}tp 0 40f", f"C{p}wtn {p}tn 0 40f",
        f"C{p}wd1p {p}d1p 0 5f", f"C{p}wd1n {p}d1n 0 5f",
        f"C{p}wop  {p}outp 0 50f", f"C{p}won {p}outn 0 50f",
        f"R{p}adcp {p}outp {p}adcp 20", f"C{p}adcp {p}adcp 0 250f",
        f"R{p}adcn {p}outn {p}adcn 20", f"C{p}adcn {p}adcn 0 250f",
        f".ic v({p}tp)=0.75 v({p}tn)=0.65",
        # The .ic holds both tank nodes, so the divider's AC-coupled clock gates
        # can leave the first operating-point matrix singular. A nodeset at the
        # clock bias avoids it.
        f".nodeset v(x{p}div1.ckp)=0.775 v(x{p}div1.ckn)=0.775 v(x{p}div1.ckb)=0.775",
    ]


def band_deck(band, voltages=VOLTAGES, name=None, sinks=None, timing=(FIRST_NS, LONG_HOLD_NS)):
    """One band stepped through the VCTRL points."""
    name = name or f"osc_b{band}"
    body = band_lines(band) + [f"Vtune tune 0 {tune_source(voltages, timing)}",
                               f"Rtune tune vctrl {TUNE_OHM:.0f}"]
    body += loaded_oscillator("", "ivcob", "vctrl", sinks)
    body += [".save " + " ".join(VECTORS)]
    return loop.deck(f"osc band {band}", body, point_ends(voltages, timing)[-1], VECTORS,
                     f"{name}.dat")


def sink_deck():
    """Operating point of the loaded oscillator with an ammeter in each bias
    line that the oscillator, the divider and the buffer draw."""
    body = band_lines(0) + [f"Vtune tune 0 {VOLTAGES[0]:.4f}", f"Rtune tune vctrl {TUNE_OHM:.0f}"]
    oscillator = loaded_oscillator("", "ivcob", "vctrl")
    for port in SINK_PORTS:
        oscillator[0] = oscillator[0].replace(f" {port} ", f" {port}_cell ")
        body.append(f"Vm{port} {port} {port}_cell 0")
    body += oscillator
    control = [".control", "op"]
    control += [f"let sink_{port} = i(vm{port})" for port in SINK_PORTS]
    control += ["print " + " ".join(f"sink_{port}" for port in SINK_PORTS), ".endc"]
    return "\n".join(["* osc bias currents", ".include header.spice", ".include cells.spice",
                      solver.option_line(), *body, *control, ".end", ""])


def start_deck(band, sinks=None):
    """A copy of the loaded oscillator with I_VCO 20 % low, from power-up at
    the bottom of the window, where the inverted varactor channels and the
    band switches load the tank most."""
    body = band_lines(band)
    body += [f"Vtune tune 0 {VOLTAGES[0]:.4f}", f"Isvco sivco 0 {START_UA:.1f}u"]
    body += loaded_oscillator("s", "sivco", "tune", sinks)
    body += [".save " + " ".join(START_VECTORS)]
    return loop.deck(f"osc start-up band {band}", body, START_NS * 1e-9, START_VECTORS,
                     f"start_b{band}.dat")


# ============================================================================
# Measurements
# ============================================================================

def point_figures(time, wave, voltages=VOLTAGES, timing=(FIRST_NS, LONG_HOLD_NS)):
    """Frequency (GHz) and swings (mV p-p) at the end of every point."""
    tank = wave["tp"] - wave["tn"]
    out = wave["outp"] - wave["outn"]
    freq, tank_mv, out_mv = [], [], []
    for k, end in enumerate(point_ends(voltages, timing)):
        keep = (time >= end - WINDOW_NS * 1e-9) & (time <= end)
        if np.count_nonzero(keep) < 20:
            raise OscError(f"point {k} holds {np.count_nonzero(keep)} samples")
        try:
            rises = measure.edges(time[keep], tank[keep], 0.0, "rise")
        except ValueError:
            rises = []
        if len(rises) < MIN_EDGES:
            raise OscError(f"point {k} at {voltages[k]:.2f} V: the oscillator did not run "
                           f"({len(rises)} rising crossings)")
        freq.append((len(rises) - 1) / (rises[-1] - rises[0]) / 1e9)
        tank_mv.append(np.ptp(tank[keep]) * 1e3)
        out_mv.append(np.ptp(out[keep]) * 1e3)
    return np.array(freq), np.array(tank_mv), np.array(out_mv)


def start_swing(time, wave, stop=START_NS * 1e-9):
    """Tank swing (mV p-p) of the start-up copy over the last WINDOW_NS.

    A dead tank still rings down through this window, so the figure is the
    swing itself and not a frequency."""
    keep = (time >= stop - WINDOW_NS * 1e-9) & (time <= stop)
    if np.count_nonzero(keep) < 20:
        raise OscError(f"start-up window holds {np.count_nonzero(keep)} samples")
    return float(np.ptp((wave["stp"] - wave["stn"])[keep]) * 1e3)


def slopes(voltages, freq):
    """Kvco (MHz/V) between adjacent points of every band."""
    return np.diff(freq, axis=1) / np.diff(voltages) * 1e3


def coverage(freq, centre=LOCK_GHZ):
    """Gap-free range (GHz) of the bands around `centre`, None if none holds it."""
    low, high = freq.min(axis=1), freq.max(axis=1)
    inside = [b for b in range(len(freq)) if low[b] <= centre <= high[b]]
    if not inside:
        return None
    bottom = top = inside[0]
    while bottom > 0 and high[bottom - 1] >= low[bottom]:
        bottom -= 1
    while top < len(freq) - 1 and low[top + 1] <= high[top]:
        top += 1
    return float(low[bottom]), float(high[top])


def overlaps(freq):
    """Overlap of each pair of adjacent bands, % of the narrower band."""
    low, high = freq.min(axis=1), freq.max(axis=1)
    width = high - low
    return (high[:-1] - low[1:]) / np.minimum(width[:-1], width[1:]) * 100


def ordered(freq):
    """True when every band lies above the band below it at every point."""
    return bool(np.all(np.diff(freq, axis=0) > 0))


def lock_bands(freq, target=TARGET_GHZ):
    """Bands whose window reaches into the target range."""
    return [b for b in range(len(freq)) if freq[b].max() >= target[0] and freq[b].min() <= target[1]]


def lock_guess(ends, target=LOCK_GHZ, start=search.START_BAND):
    """Bands the search will visit and the lock voltage on the last of them,
    on the line between that band's window ends.

    The search's comparators act here only when the loop rails, so its path
    follows the window ends alone. The guess only places the points around
    the lock voltage; model.search still makes the decisions."""
    band, path = start, []
    for _ in range(BANDS):
        path.append(band)
        low, high = ends[band]
        if low <= target <= high:
            share = (target - low) / (high - low)
            return path, float(ENDS[0] + share * (ENDS[1] - ENDS[0]))
        band += 1 if target > high else -1
        if not 0 <= band < BANDS:
            break
    return path, None


def lock_points(voltage):
    """Two points LOCK_SPAN_V apart around `voltage`, inside LOCK_RANGE_V."""
    low = min(max(voltage - LOCK_SPAN_V / 2, LOCK_RANGE_V[0]), LOCK_RANGE_V[1] - LOCK_SPAN_V)
    return [round(low, 4), round(low + LOCK_SPAN_V, 4)]


def entry_voltage(ends, edge=TARGET_GHZ[0]):
    """VCTRL at which a band enters the target range, on the line between its
    window ends, or None when it does not cross `edge` inside the window."""
    low, high = ends
    if not low < edge < high:
        return None
    return round(float(ENDS[0] + (edge - low) / (high - low) * (ENDS[1] - ENDS[0])), 4)


def exit_voltage(ends, edge=TARGET_GHZ[1]):
    """VCTRL at which a band leaves the target range, on the line between its
    window ends, or None when it does not cross `edge` inside the window."""
    return entry_voltage(ends, edge)


def monotonic(voltages, swing, tolerance=SWING_TOL_MV):
    """True when the swing (mV) only rises, or only falls, with VCTRL, to
    within `tolerance` a step."""
    steps = np.diff(np.asarray(swing, dtype=float)[np.argsort(voltages)])
    return bool(np.all(steps >= -tolerance) or np.all(steps <= tolerance))


def least_swing(freq, swing, target=TARGET_GHZ):
    """Least swing over the points inside the target range, None if none."""
    freq, swing = np.concatenate(freq), np.concatenate(swing)
    inside = (freq >= target[0]) & (freq <= target[1])
    return float(swing[inside].min()) if inside.any() else None


# ============================================================================
# Bench
# ============================================================================

def measure_points(run_dir, band, voltages=VOLTAGES, name=None, sinks=None,
                   timing=(FIRST_NS, LONG_HOLD_NS)):
    name = name or f"osc_b{band}"
    ngspice.run(band_deck(band, voltages, name, sinks, timing), run_dir, name)
    time, columns = measure.read_wrdata(pathlib.Path(run_dir) / f"{name}.dat", len(VECTORS))
    try:
        return point_figures(time, dict(zip(["tp", "tn", "outp", "outn"], columns)), voltages,
                             timing)
    except OscError as err:
        raise OscError(f"band {band}: {err}") from None


def bias_sinks(run_dir):
    """Currents (A) that the bias cell sinks from the oscillator, the divider
    and the buffer at the run's corner."""
    found = ngspice.figures(ngspice.run(sink_deck(), run_dir, "sinks"))
    sinks = {}
    for port in SINK_PORTS:
        current = found.get(f"sink_{port}")
        if current is None or not SINK_UA[0] <= current * 1e6 <= SINK_UA[1]:
            raise OscError(f"bias current into {port} reads {current!r} A, outside "
                           f"{SINK_UA[0]:.0f} to {SINK_UA[1]:.0f} uA")
        sinks[port] = current
    return sinks


def start_figure(run_dir, band, sinks=None):
    ngspice.run(start_deck(band, sinks), run_dir, f"start_b{band}")
    time, columns = measure.read_wrdata(pathlib.Path(run_dir) / f"start_b{band}.dat",
                                        len(START_VECTORS))
    try:
        return start_swing(time, dict(zip(["stp", "stn"], columns)))
    except OscError as err:
        raise OscError(f"start-up band {band}: {err}") from None


def run_bands(run_dir, bands=range(BANDS), voltages=VOLTAGES, sinks=None,
              timing=(FIRST_NS, LONG_HOLD_NS)):
    freq, tank, out = [], [], []
    for band in bands:
        for table, values in zip((freq, tank, out),
                                 measure_points(run_dir, band, voltages, sinks=sinks,
                                                timing=timing)):
            table.append(values)
    return [np.array(table) for table in (freq, tank, out)]


def write_curves(path, freq, voltages=VOLTAGES):
    """Tuning curves as rows of band, vctrl and freq_hz (model.search reads them)."""
    rows = [",".join(search.CSV_HEADER)]
    rows += [f"{band},{voltage:.4f},{freq[band][k] * 1e9:.6e}"
             for band in range(len(freq)) for k, voltage in enumerate(voltages)]
    path.write_text("\n".join(rows) + "\n")


def design_table(run_dir, bands):
    freq, tank, out = run_bands(run_dir, bands)
    start = [start_figure(run_dir, band) for band in bands]
    kvco = slopes(VOLTAGES, freq)
    for row, band in enumerate(bands):
        print(f"band {band}: " + " ".join(f"{f:.4f}" for f in freq[row]) + " GHz")
        print("  Kvco " + " ".join(f"{s:.0f}" for s in kvco[row]) + " MHz/V")
        print("  tank " + " ".join(f"{s:.0f}" for s in tank[row]) + " mV, out "
              + " ".join(f"{s:.0f}" for s in out[row]) + f" mV, start {start[row]:.0f} mV")
    return 0


def check_bands(freq):
    if not ordered(freq):
        raise OscError("a band does not lie above the band below it")
    if coverage(freq) is None:
        raise OscError(f"no band reaches {LOCK_GHZ:.2f} GHz")


def print_range(freq):
    f_low, f_high = coverage(freq)
    print(f"f_low_ghz = {f_low:.4f}")
    print(f"f_high_ghz = {f_high:.4f}")
    print(f"overlap_min_pct = {overlaps(freq).min():.1f}")


def print_lock(result, load):
    print(f"lock_band = {result.band}")
    print(f"lock_vctrl_v = {result.lock_voltage:.4f}")
    print(f"kvco_lock = {result.kvco / 1e6:.1f}")
    print(f"vctrl_load_ff = {load * 1e15:.1f}")


def print_starts(start):
    """Start-up swing of each band run, `start` keyed by band."""
    for band, swing in sorted(start.items()):
        print(f"start_b{band}_mvpp = {swing:.1f}")
    print(f"start_swing_mvpp = {min(start.values()):.1f}")


def sweep_bench(run_dir):
    """Every band at the seven points (make osc-curves and the Kvco budget)."""
    freq, tank, out = run_bands(run_dir)
    start = {band: start_figure(run_dir, band) for band in range(BANDS)}
    check_bands(freq)
    result = search.band_search(VOLTAGES, freq * 1e9, target=loop.F_TARGET)
    if result.search_failed:
        raise OscError(f"band search failed, bands visited {result.visited}")
    load = loop.varactor_load(run_dir, result.band, result.lock_voltage)
    in_target = (freq >= TARGET_GHZ[0]) & (freq <= TARGET_GHZ[1])
    if not in_target.any():
        raise OscError("no point lies inside 4.70 to 4.90 GHz")

    # tuning table
    write_curves(pathlib.Path(run_dir) / "tuning.csv", freq)
    kvco = slopes(VOLTAGES, freq)
    for band in range(BANDS):
        print(f"band {band}: " + " ".join(f"{f:.4f}" for f in freq[band]) + " GHz, Kvco "
              + " ".join(f"{s:.0f}" for s in kvco[band]) + " MHz/V")

    # range and bands
    spans = (freq[:, -1] - freq[:, 0]) * 1e3
    steps = (freq[1:, len(VOLTAGES) // 2] - freq[:-1, len(VOLTAGES) // 2]) * 1e3
    for band in range(1, BANDS):
        print(f"step_b{band}_mhz = {steps[band - 1]:.1f}")
    print_range(freq)
    print(f"step_max_mhz = {steps.max():.1f}")
    print(f"span_min_mhz = {spans.min():.1f}")

    # gain over the window
    used = lock_bands(freq)
    print("lock_bands: " + " ".join(str(b) for b in used))
    print(f"kvco_min = {kvco[used].min():.1f}")
    print(f"kvco_max = {kvco[used].max():.1f}")
    print(f"kvco_all_min = {kvco.min():.1f}")
    print(f"kvco_all_max = {kvco.max():.1f}")

    print_lock(result, load)
    print(f"out_swing_mvpp = {out[in_target].min():.1f}")
    print(f"tank_swing_min_mvpp = {tank.min():.1f}")
    print_starts(start)


def swing_candidates(freq, out, tolerance=SWING_TOL_MV):
    """Band edge crossings at which the buffer swing could lie below the least
    swing of the window ends inside the target range, keyed by band.

    The swing moves one way with VCTRL to within `tolerance`, so a crossing
    cannot lie more than that below the lesser end of its band."""
    best = least_swing(list(freq), list(out))
    candidates = {}
    for band in range(len(freq)):
        if best is not None and out[band].min() - tolerance >= best:
            continue
        for edge in (entry_voltage(freq[band]), exit_voltage(freq[band])):
            if edge is not None:
                candidates.setdefault(band, set()).add(edge)
    return candidates


def signoff_bench(run_dir):
    """The points that the rows, the search and the start-up need.

    Range, overlap and span take each band's window ends, and so do the
    search's decisions, because its comparators trip only at the rails. The
    lock voltage and Kvco take two more points on the last band the search
    visits. The buffer swing moves one way with VCTRL in each band (the run
    fails when a band's points say otherwise), so its least inside the target
    range lies at an end inside the range or where a band crosses 4.70 or
    4.90 GHz, and only crossings that could lie below the ends get a point.
    Start-up runs on band 0 alone, which carries every bank unit and its
    switch on the tank and so has the least margin.

    The bias cell is replaced by ideal sinks at its own operating currents in
    the tuning and start-up decks, because the tank does not move those
    currents and the cell takes a large share of each time step. The load deck
    of loop.varactor_load keeps the cell."""
    sinks = bias_sinks(run_dir)
    freq, tank, out = run_bands(run_dir, voltages=ENDS, sinks=sinks, timing=ENDS_HOLDS)
    start = {START_BAND: start_figure(run_dir, START_BAND, sinks)}
    check_bands(freq)

    # lock points on the band where the search will end
    path, guess = lock_guess(freq)
    if guess is None:
        raise OscError(f"the search would leave the bands (path {path})")
    around = lock_points(guess)

    # points inside the window
    wanted = swing_candidates(freq, out)
    wanted.setdefault(path[-1], set()).update(around)
    inner = {}
    for band, voltages in sorted(wanted.items()):
        voltages = sorted(voltages)
        inner[band] = (voltages, *measure_points(run_dir, band, voltages, f"inner_b{band}", sinks))

    # buffer swing one way over each band's points
    turning = []
    for band in range(BANDS):
        voltages, swing = list(ENDS), list(out[band])
        if band in inner:
            voltages += list(inner[band][0])
            swing += list(inner[band][3])
        if not monotonic(voltages, swing):
            turning.append(band)
    if turning:
        raise OscError(f"the output swing turns over VCTRL in bands {turning}, so its least "
                       "inside 4.70 to 4.90 GHz may lie between the points this bench measures")

    # band search on the ends and the lock points
    grid = np.array([ENDS[0], *around, ENDS[1]])

    def curve(band):
        if band == path[-1]:
            voltages, band_freq = inner[band][:2]
            picked = [band_freq[voltages.index(voltage)] for voltage in around]
        else:
            # A band that the search leaves on a rail is judged on its ends
            # alone, so its inner points are taken on the line between them.
            picked = np.interp(around, ENDS, freq[band])
        return np.array([freq[band, 0], *picked, freq[band, 1]]) * 1e9

    result = search.band_search(grid, curve, target=loop.F_TARGET)
    if result.search_failed:
        raise OscError(f"band search failed, bands visited {result.visited}")
    if result.band != path[-1]:
        raise OscError(f"the search ended on band {result.band}, not on band {path[-1]} "
                       "where the lock points were placed")
    load = loop.varactor_load(run_dir, result.band, result.lock_voltage)

    # figures
    write_curves(pathlib.Path(run_dir) / "tuning.csv", freq, ENDS)
    for band in range(BANDS):
        points = [(ENDS[0], freq[band, 0]), (ENDS[1], freq[band, 1])]
        if band in inner:
            points += list(zip(inner[band][0], inner[band][1]))
        print(f"band {band}: " + ", ".join(f"{f:.4f} GHz at {v:.4f} V" for v, f in sorted(points)))
    spans = (freq[:, 1] - freq[:, 0]) * 1e3
    print_range(freq)
    print(f"span_min_mhz = {spans.min():.1f}")
    print("lock_bands: " + " ".join(str(b) for b in lock_bands(freq)))
    print("search_visited: " + " ".join(str(b) for b in result.visited))
    print_lock(result, load)
    all_freq = [freq[band] for band in range(BANDS)] + [inner[b][1] for b in inner]
    swing = least_swing(all_freq, [out[band] for band in range(BANDS)] + [inner[b][3] for b in inner])
    if swing is None:
        raise OscError("no point lies inside 4.70 to 4.90 GHz")
    print(f"out_swing_mvpp = {swing:.1f}")
    print(f"tank_swing_min_mvpp = {min(tank.min(), *(inner[b][2].min() for b in inner)):.1f}")
    print_starts(start)
    print("not printed without --sweep: step_b1_mhz to step_b7_mhz, step_max_mhz, kvco_min, "
          "kvco_max, kvco_all_min, kvco_all_max, start_b1_mvpp to start_b7_mvpp")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=None)
    parser.add_argument("--sweep", action="store_true",
                        help="every band at all seven points, with the band steps and Kvco")
    parser.add_argument("--bands", default=None,
                        help="comma-separated bands: print their curves and stop (design aid)")
    args = parser.parse_args()
    began = time.monotonic()
    run_dir = args.dir or os.environ.get("SIGNOFF_DIR") or "build/osc"

    try:
        run_dir = ngspice.prepare(run_dir, args.corner, CELLS)
        print(f"solver: {solver.describe()}")
        if args.bands:
            return design_table(run_dir, [int(b) for b in args.bands.split(",")])
        if args.sweep:
            sweep_bench(run_dir)
        else:
            signoff_bench(run_dir)
    except (ngspice.SimulationError, loop.BenchError, OscError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    finally:
        print(f"wall_s = {time.monotonic() - began:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
