#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pfd.py  PFD reset pulse and path match in the loop's loads
# ----------------------------------------------------------------------------
"""PFD reset pulse and path match at zero skew, in the loop's own loads.

    python3 benches/pfd.py --corner slow --dir build/pfd/slow
"""
import argparse
import math
import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import ngspice  # noqa: E402
import solver   # noqa: E402
from model import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DRIVER = ROOT / "benches" / "fixtures" / "driver.spice"
CELLS = ["bias", "refin", "pfd", "cp", "dac", "lpf", "tspc_div4", "refdiv", "sarb", "lockwin"]

T_REF = 1 / 150e6
FIRST_EDGE = 2e-9
CLOCK_START = 0.5e-9
WAKE = 1e-9
MEASURED = (2, 3)
VCP = 0.55
CODE = 8
FIGURES = ("reset_pulse_ps", "path_mismatch_ps", "ref_to_up_ps", "fb_to_dn_ps",
           "upb_lead_ps", "dnb_lead_ps", "pin_skew_ps", "refi_edge_ps", "fb_edge_ps")

# REF is placed on the FB edge of tspc_div4 from a short run of the pins and
# their loads, and moved again by any skew that a measuring run leaves. The
# figures hold within a few ps of zero skew, because each path is timed from
# its own pin and the reset starts from the later of UP and DN.
PLACE_STEP = 4e-12
PLACEMENTS = 3
PIN_SKEW_LIMIT = 1e-12

# Fine time points from 400 ps ahead of each REF source edge to 1 ns after it,
# well past the end of the reset pulse (540 ps at slow). The window opens
# early for the divider's clock edge, which comes 150 ps (tt) to 200 ps
# (slow) ahead of the REF source edge that it meets at the pins. Between the
# windows the PFD, pump and arbiter are idle and take the coarse step.
# Against a 1 ps step throughout, no figure moved by more than 0.06 ps at tt
# and slow.
SETTING = solver.EdgeSetting("pfd", spacing=4e-12, coarse=20e-12, start=-400e-12, stop=1e-9)


def measure_lines(cycle, start):
    """Control lines that print one cycle's figures, edges taken after start."""
    suffix = f"_{cycle}"
    lines = ["let half = v(vdda)[0]/2", "let low = v(vdda)[0]/5", "let high = 4*v(vdda)[0]/5"]
    for signal, edge in (("refi", "rise"), ("fb", "rise"), ("up", "rise"), ("up", "fall"),
                         ("dn", "rise"), ("dn", "fall"), ("upb", "rise"), ("dnb", "rise")):
        lines.append(f"meas tran {signal}_{edge}{suffix} when v({signal})=$&half "
                     f"{edge}=1 td={start:.4e}")
    for signal in ("refi", "fb"):
        for level in ("low", "high"):
            lines.append(f"meas tran {signal}_{level}{suffix} when v({signal})=$&{level} "
                         f"rise=1 td={start:.4e}")
    return lines + [
        f"let reset_pulse = 1e12*(min(up_fall{suffix}, dn_fall{suffix})"
        f" - max(up_rise{suffix}, dn_rise{suffix}))",
        f"let ref_to_up = 1e12*(up_rise{suffix} - refi_rise{suffix})",
        f"let fb_to_dn = 1e12*(dn_rise{suffix} - fb_rise{suffix})",
        "let path_mismatch = ref_to_up - fb_to_dn",
        f"let upb_lead = 1e12*(up_fall{suffix} - upb_rise{suffix})",
        f"let dnb_lead = 1e12*(dn_fall{suffix} - dnb_rise{suffix})",
        f"let pin_skew = 1e12*(fb_rise{suffix} - refi_rise{suffix})",
        f"let refi_edge = 1e12*(refi_high{suffix} - refi_low{suffix})",
        f"let fb_edge = 1e12*(fb_high{suffix} - fb_low{suffix})",
        f"echo cycle {cycle}",
        "print reset_pulse path_mismatch ref_to_up fb_to_dn upb_lead dnb_lead pin_skew",
        "print refi_edge fb_edge"]


def ref_edges(first_ref):
    return [first_ref + cycle * T_REF for cycle in range(MEASURED[-1])]


def pin_lines(first_ref):
    """REF through refin and FB from tspc_div4 on a quarter-period clock,
    with every cell and wire that loads the two pins."""
    return [f"VREF REFsrc 0 pulse(0 {{vdd}} {first_ref - 15e-12:.6e} 30p 30p "
            f"{T_REF / 2 - 30e-12:.6e} {T_REF:.6e})",
            "XdREF vddl 0 REFsrc REF driver",
            "Xrefin vdda 0 REF REFI refin",
            f"VCLK CLKsrc 0 pulse(0 {{vdd}} {CLOCK_START:.6e} 30p 30p "
            f"{T_REF / 8 - 30e-12:.6e} {T_REF / 4:.6e})",
            "XdCLK vddl 0 CLKsrc C2C driver",
            "Vendiv endivsrc 0 {vdd}", "Rendiv endivsrc EN_DIV 1k",
            "Xdiv4 vdda 0 EN_DIV C2C FB tspc_div4",
            "Xpfd vdda 0 EN REFI FB UP UPB DN DNB pfd",
            "Xrefdiv vdda 0 REFI CLK75 refdiv",
            "Xlock vdda 0 REFI FB UP DN INWIN REFOK lockwin",
            "CWup UP 0 10f", "CWdn DN 0 10f", "CWupb UPB 0 5f", "CWdnb DNB 0 5f",
            "CWfb FB 0 10f", "CWref REF 0 10f", "CWrefi REFI 0 10f", "CWc2c C2C 0 5f",
            "CWclk CLK75 0 5f"]


def placement_deck():
    """The pins alone with the PFD held off, for the REF source edge that
    meets an FB edge at the pins."""
    tstop = FIRST_EDGE + T_REF + 1e-9
    lines = ["* pfd pin placement", ".include header.spice", ".include cells.spice",
             f".include {DRIVER}", solver.option_line(),
             "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}", "Ven ensrc 0 0", "Ren ensrc EN 1k",
             *pin_lines(FIRST_EDGE),
             ".control", *solver.control_lines(tstop, PLACE_STEP),
             "wrdata place.dat v(REFI) v(FB)", ".endc", ".end", ""]
    return "\n".join(lines)


def placed_ref(run_dir):
    """REF source edge, FIRST_EDGE or up to a REF period later, whose REFI
    edge meets the last FB edge of the placement run."""
    ngspice.run(placement_deck(), run_dir, "place")
    times, (refi, fb) = measure.read_wrdata(pathlib.Path(run_dir) / "place.dat", 2)
    vdd, _ = ngspice.corner_vdd_temp()
    refi_edge = measure.edges(times, refi, vdd / 2, "rise")[0]
    fb_edge = measure.edges(times, fb, vdd / 2, "rise")[-1]
    return FIRST_EDGE + (fb_edge - refi_edge) % T_REF


def deck(first_ref=FIRST_EDGE, setting=SETTING):
    # A full REF period follows the last measured window, so that every edge
    # is printed even with REF far from FB.
    tstop = first_ref + MEASURED[-1] * T_REF
    enable = first_ref - WAKE
    lines = ["* pfd reset pulse and path match", ".include header.spice",
             ".include cells.spice", f".include {DRIVER}", setting.option_line(), ""]

    # supplies, enables and code
    # Static levels reach the pins through 1 kohm, a gate's output resistance.
    # EN rises after the operating point and just before the first REF edge,
    # so the run starts from reset and no lone FB edge holds DN on.
    lines += ["VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
              f"Ven ensrc 0 pwl(0 0 {enable:.4e} 0 {enable + 50e-12:.4e} {{vdd}})",
              "Ren ensrc EN 1k"]

    # pump current from the bias cell
    # The bias is enabled from the operating point, as the sequencer's BIAS state
    # runs long before EN_PFD and EN_CP. Its other outputs sink into 0.6 V.
    lines += ["VENB enbsrc 0 {vdd}", "RENB enbsrc EN_BIAS 1k", "VLOAD load 0 0.6",
              "Xbias vdda 0 EN_BIAS I_CP load load load load load load load bias"]
    for bit in range(4):
        level = "{vdd}" if CODE >> bit & 1 else "0"
        lines += [f"Vd{bit} d{bit}src 0 {level}", f"Rd{bit} d{bit}src D{bit} 1k"]

    # pins, and the stages the PFD drives
    lines += [*pin_lines(first_ref),
              "Xcp vdda 0 EN I_CP UP UPB DN DNB PUP VBP VCP cp",
              "Xdac vdda 0 VBP D0 D1 D2 D3 PUP dac",
              "Xlpf 0 VCP VCTRL lpf",
              "Xsarb vdda 0 CLK75 UP DN ARB sarb",
              f".ic v(VCP)={VCP} v(VCTRL)={VCP} v(xlpf.zero)={VCP}",
              "CWvcp VCP 0 5f", "CWvctrl VCTRL 0 5f", "CWpup PUP 0 5f", "CWvbp VBP 0 5f",
              *setting.edge_lines(ref_edges(first_ref)), ""]

    control = [".control", *setting.control_lines(tstop)]
    for cycle in MEASURED:
        control += measure_lines(cycle, first_ref + (cycle - 1) * T_REF - 0.5e-9)
    control += [".endc", ".end", ""]
    return "\n".join(lines + control)


def cycle_figures(text):
    """The printed figures of each measured cycle, in order."""
    found, current = [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["cycle"]:
            current = {}
            found.append(current)
        elif current is not None and len(words) == 3 and words[1] == "=":
            current[words[0]] = float(words[2])
    return found


def checked_cycles(text, measured=MEASURED):
    """Figures of every measured cycle, named as printed; raises on a gap."""
    cycles = cycle_figures(text)
    if len(cycles) != len(measured):
        raise ValueError(f"{len(cycles)} of {len(measured)} cycles were printed")
    checked = []
    for cycle, values in zip(measured, cycles):
        named = {figure: values.get(figure.removesuffix("_ps"), math.nan) for figure in FIGURES}
        missing = [figure for figure, value in named.items() if not math.isfinite(value)]
        if missing:
            raise ValueError(f"cycle {cycle} printed no {', '.join(missing)}")
        checked.append(named)
    return checked


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/pfd"))
    args = parser.parse_args()
    started = time.time()
    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    print(f"solver: {SETTING.describe()}")

    # The divider's FB phase comes from its state at the operating point.
    first_ref = placed_ref(run_dir)
    for runs in range(1, PLACEMENTS + 1):
        cycles = checked_cycles(ngspice.run(deck(first_ref), run_dir, "pfd"))
        skews = [values["pin_skew_ps"] * 1e-12 for values in cycles]
        if max(abs(skew) for skew in skews) <= PIN_SKEW_LIMIT:
            break
        first_ref += sum(skews) / len(skews)
    else:
        raise ValueError(f"REF and FB still differ by {skews[-1] * 1e12:.2f} ps at the pins "
                         f"after {PLACEMENTS} runs")
    print(f"first_ref_ns = {first_ref * 1e9:.4f}")
    print(f"measuring_runs = {runs}")
    for values in cycles:
        for figure, value in values.items():
            print(f"{figure} = {value:.2f}")
    print(f"wall_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError) as err:
        print(f"pfd: {err}", file=sys.stderr)
        sys.exit(1)
