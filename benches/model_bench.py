#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_bench.py  Blocks measured at the corner, then the loop model
# ----------------------------------------------------------------------------
"""Blocks measured at one corner, then the phase-domain model.

    python3 benches/model_bench.py --corner tt --dir build/model/tt

model_blocks.py measures the blocks and returns their figures as one
record; this bench computes and prints the loop figures from that record.
"""
import argparse
import math
import os
import pathlib
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_blocks  # noqa: E402
import ngspice       # noqa: E402
from model import noise, phase_domain  # noqa: E402
from model_blocks import REPORT, BlockFailure  # noqa: E402

OFFSETS         = (1e5, 1e6, 1e7)


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

def corner_files():
    """The header and netlist that signoff names must exist."""
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if path is not None and not pathlib.Path(path).is_file():
            raise BlockFailure(f"{variable} names {path}, which does not exist")


def corner_known(corner):
    """A corner outside the limits file, such as a crossing, is run only when
    its header, netlist, supply and temperature are all given, because the
    name then labels the run and looks nothing up."""
    if corner in ngspice.corner_table():
        return
    given = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [variable for variable in given if not os.environ.get(variable)]
    if missing:
        raise BlockFailure(f"corner {corner} is not in the limits file and "
                           f"{', '.join(missing)} is not set")


# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------

BANDWIDTH_LIMITS = (1.2e6, 3.0e6)


def loop_figures(loaded, bare, gains, kvco):
    """Unity-gain frequency and phase margin in each mode, then the worse of
    the modes: the lower margin, and the bandwidth with less room to an end
    of BANDWIDTH_LIMITS on a log scale (the one furthest past an end, when
    any is)."""
    low, high = BANDWIDTH_LIMITS
    margins, bandwidths = [], []
    for mode, icp in gains.items():
        bandwidth, margin = phase_domain.margins(loaded, icp, kvco)
        closed = phase_domain.closed_loop_bandwidth(loaded, icp, kvco)
        bare_bandwidth, bare_margin = phase_domain.margins(bare, icp, kvco)
        REPORT.figure(f"pm_{mode}_deg", margin, 2)
        REPORT.figure(f"bw_{mode}_mhz", bandwidth / 1e6)
        REPORT.figure(f"bw3db_{mode}_mhz", closed / 1e6)
        REPORT.figure(f"pm_unloaded_{mode}_deg", bare_margin, 2)
        REPORT.figure(f"bw_unloaded_{mode}_mhz", bare_bandwidth / 1e6)
        margins.append(margin)
        bandwidths.append(bandwidth)
    room = [min(math.log(bandwidth / low), math.log(high / bandwidth)) for bandwidth in bandwidths]
    REPORT.figure("pm_deg", min(margins), 2)
    REPORT.figure("bw_mhz", bandwidths[int(np.argmin(room))] / 1e6)


def phase_noise(run_dir, loaded, icp, kvco, reset_pulse, frequency, pump, vctrl_noise,
                osc_phases, osc_sensitivity, osc_noise, pushing):
    freqs = np.geomspace(1e4, 1e8, 161)
    pump_psd = noise.interpolate_psd(freqs, *pump)
    vctrl_psd = noise.interpolate_psd(freqs, *vctrl_noise)

    # free-running oscillator from its ISF and the noise at the bias points
    noise_freqs, tp_spectra, ct_spectra, coil = osc_noise
    count = len(tp_spectra)     # bias points, evenly spaced over one cycle
    points = 2 * math.pi * np.arange(count) / count
    sensitivity = noise.periodic_interp(points, osc_phases, osc_sensitivity)
    opposite = np.roll(sensitivity, -count // 2)

    def on_grid(spectra):
        return np.array([noise.interpolate_psd(freqs, noise_freqs, row) for row in spectra])

    # Each tank node carries its own pair device's noise. The tail's noise
    # reaches both nodes in phase, and the coil's in opposition. The tail's
    # noise near DC takes the measured pushing, because the mean of the
    # kicked ISF is a small difference of large values and moves by more
    # than itself with the time step.
    pair = noise.oscillator_phase(freqs, sensitivity, on_grid(tp_spectra), tp_spectra[:, -1])
    tail = noise.oscillator_phase(freqs, 0.5 * (sensitivity + opposite), on_grid(ct_spectra),
                                  ct_spectra[:, -1], nodes=1, dc_gain=pushing)
    coil_rows = np.full((count, freqs.size), coil)
    winding = noise.oscillator_phase(freqs, sensitivity - opposite, coil_rows,
                                     np.full(count, coil), nodes=1)
    free = pair + tail + winding
    for name, values in (("pair", pair), ("tail", tail), ("coil", winding)):
        REPORT.figure(f"free_{name}_1m_dbc", 10 * math.log10(np.interp(1e6, freqs, values) / 2), 1)

    sources = noise.output_phase_noise(freqs, loaded, icp, kvco, reset_pulse, pump_psd,
                                       vctrl_psd, free)
    total = sum(sources.values())

    def dbc(values):
        return 10 * np.log10(values / 2)

    columns = [freqs, dbc(total)] + [dbc(sources[name]) for name in sources] + [dbc(free)]
    np.savetxt(pathlib.Path(run_dir) / "phase_noise.csv", np.column_stack(columns), delimiter=",",
               header="offset_hz,total_dbc,reference_dbc,pump_dbc,filter_dbc,oscillator_dbc,"
                      "free_oscillator_dbc", comments="", fmt="%.6g")
    for offset in OFFSETS:
        label = f"{offset / 1e6:g}m" if offset >= 1e6 else f"{offset / 1e3:g}k"
        REPORT.figure(f"pn_{label}_dbc",
                      np.interp(math.log(offset), np.log(freqs), dbc(total)), 1)
    REPORT.figure("free_oscillator_1m_dbc", np.interp(math.log(1e6), np.log(freqs), dbc(free)), 1)
    for name, values in sources.items():
        REPORT.figure(f"jitter_{name}_ps", noise.jitter(freqs, values, frequency) * 1e12, 4)
    REPORT.note("jitter: an estimate from device noise (.noise at the bias points, the "
                "oscillator's ISF from charge kicks, its tail pushing from twin copies) and "
                "the stated reference of -135 dBc/Hz "
                "at 10 kHz, -150 at 100 kHz and -155 from 1 MHz; the dividers and the buffer "
                "are not in it")
    REPORT.figure("jitter_ps", noise.jitter(freqs, total, frequency) * 1e12, 4)


def lock_and_trim(figures):
    try:
        from model import closed_loop, time_domain
    except ImportError as err:
        raise BlockFailure(f"lock_us and trim_us: the time-domain model cannot be "
                           f"imported ({err})") from None
    params = time_domain.LoopParameters(**figures)
    try:
        lock_us, trim_us = closed_loop.lock_and_trim_times(params, seed=1)
    except BlockFailure:
        raise
    except RuntimeError as err:
        raise BlockFailure(f"time-domain model: {err}") from None
    for name, value in (("lock", lock_us), ("trim", trim_us)):
        if value is None or not (math.isfinite(value) and value > 0):
            raise BlockFailure(f"the time-domain model gives no {name} time ({value!r})")
    REPORT.figure("lock_us", lock_us)
    REPORT.figure("trim_us", trim_us)


def loop_model(run_dir, measured):
    """Loop figures from the record of the blocks, model_blocks.BlockFigures."""
    # Icp of every loop figure below: the pump's charge per unit skew near its
    # zero in the loop's wiring, at code 8 (fallback) and at the settled code
    # (trim). The DC current at the lock voltage is printed beside them.
    gains = {"fallback": measured.gain_code8, "trim": measured.gain_trim}
    REPORT.figure("gain_over_dc_code8", measured.gain_code8 / measured.pump_current)

    loaded = measured.loop_filter.loaded(measured.load)
    REPORT.figure("spur_zero_skew_code8_dbc",
                  phase_domain.spur_dbc(measured.cycle_times, measured.cycle_current, loaded,
                                        measured.kvco), 1)
    loop_figures(loaded, measured.loop_filter, gains, measured.kvco)
    # phase noise in the mode the loop runs in, trimmed
    phase_noise(run_dir, loaded, gains["trim"], measured.kvco, measured.reset_pulse,
                measured.frequency, measured.pump_noise, measured.filter_noise,
                measured.isf_phases, measured.isf, measured.oscillator_noise, measured.pushing)
    # The time-domain plant pumps Icp(1 + mismatch) against Icp and sets ARB
    # when the error plus arbiter_offset is positive. With Icp the in-loop gain
    # at code 8, its zero and its arbiter's turn are those measured in the
    # loop's wiring.
    lock_and_trim(dict(
        voltages=np.array(measured.voltages), frequencies=measured.curves,
        icp=measured.gain_code8, dac_lsb=measured.dac_lsb, reset_pulse=measured.reset_pulse,
        filt=measured.loop_filter, load=measured.load, wlo_trip=measured.wlo_trip,
        whi_trip=measured.whi_trip, window=measured.window,
        arbiter_offset=-measured.arbiter_turn,
        mismatch=-measured.zero_code8 / measured.reset_pulse,
        leak=measured.leak, supply=measured.supply))


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    args = parser.parse_args()
    started = time.time()
    run_dir = pathlib.Path(args.dir)
    try:
        corner_files()
        corner_known(args.corner)
        run_dir = ngspice.prepare(run_dir, args.corner, model_blocks.CELLS)
        vdd, _ = ngspice.corner_vdd_temp(args.corner)
        measured = model_blocks.measure_blocks(run_dir, vdd)
        loop_model(run_dir, measured)
    except (RuntimeError, ValueError, OSError) as err:
        # Figures of the blocks that passed go to a file only, so that a
        # failed run prints none.
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "partial_figures.txt").write_text("\n".join(REPORT.lines) + "\n")
        print(f"model: {err}", file=sys.stderr)
        print(f"model: no figures; those measured before the failure are in "
              f"{run_dir / 'partial_figures.txt'}", file=sys.stderr)
        return 1
    print("\n".join(REPORT.lines))
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
