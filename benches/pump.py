# ----------------------------------------------------------------------------
# pump.py  Pump and trim DAC statics with the bias and filter
# ----------------------------------------------------------------------------
"""Static currents of the pump with its own bias cell and trim DAC, over the
control window, at one corner and mismatch sample, with Icp times the filter's
R1 from the same deck and the settling of Icp after EN rises.

    python3 benches/pump.py --corner slow --dir build/pump [--seed 3]
"""
import argparse
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngspice                 # noqa: E402
import solver                  # noqa: E402
from model import blocks, measure, pump  # noqa: E402

CELLS = ["bias", "cp", "dac", "lpf"]
CODE_VCP = (0.25, 0.55, 0.85)

# EN step of the settling run
EN_RISE       = 20e-9
SETTLE_STOP   = 2000e-9
SETTLE_WINDOW = (1900e-9, 2000e-9)
SETTLE_BAND   = 0.01

# R1 is read with a small current drawn from the filter's zero node, the only
# DC path through R1, so the pump's own current does not enter the figure. The
# source reaches that node by its flattened name, and a run in which the
# current does not come back through VCP is refused.
R1_CURRENT = 1e-6

# The bias cell's other outputs sink into 0.6 V, about where their own loads
# hold them, so that every sink sits in saturation as in the chip.
DECK = """* pump and trim DAC statics
.include header.spice
.include cells.spice
.include solver.spice

VDD   vdd   0 {vdd}
VLOAD load  0 0.6
VEN   en_s  0 DC {vdd} PWL(0 0 EN_RISE 0 EN_EDGE {vdd})
REN   en_s  en 1k
Xbias vdd 0 en icp load load load load load load load bias
Xcp   vdd 0 en icp up upb dn dnb pup vbp vcp cp
Xdac  vdd 0 vbp d0 d1 d2 d3 pup dac
Xlpf  0 vcp vctrl lpf
IR1   xlpf.zero 0 DC 0

* logic levels through a gate's output resistance
VUP   up_s  0 0
VUPB  upb_s 0 {vdd}
VDN   dn_s  0 0
VDNB  dnb_s 0 {vdd}
RUP   up_s  up  1k
RUPB  upb_s upb 1k
RDN   dn_s  dn  1k
RDNB  dnb_s dnb 1k
CUP   up  0 10f
CUPB  upb 0 5f
CDN   dn  0 10f
CDNB  dnb 0 5f
VCODE code 0 8
BD0   d0_s 0 V = {vdd}*(floor(v(code)+0.25) - 2*floor((v(code)+0.25)/2))
BD1   d1_s 0 V = {vdd}*(floor((v(code)+0.25)/2) - 2*floor((v(code)+0.25)/4))
BD2   d2_s 0 V = {vdd}*(floor((v(code)+0.25)/4) - 2*floor((v(code)+0.25)/8))
BD3   d3_s 0 V = {vdd}*floor((v(code)+0.25)/8)
RD0   d0_s d0 1k
RD1   d1_s d1 1k
RD2   d2_s d2 1k
RD3   d3_s d3 1k

* VCP held through a 1 ohm sense, the filter hanging on it
VHOLD hold 0 0.55
RSNS  vcp hold 1
.nodeset v(vbp)=0.7 v(icp)=0.7 v(pup)=0.73 v(xcp.vbn)=0.36 v(xcp.sink)=0.2
+ v(xcp.dummy)=0.25 v(xcp.amp)=0.45 v(xcp.mirn)=0.85 v(xcp.mirp)=0.37 v(xcp.tailp)=0.9

.csparam vddc = {vdd}
.control
set wr_singlescale

* R1 with both switches on the dummy branch
op
let r1_hold_idle = i(vhold)
print r1_hold_idle
alter ir1 dc = R1_CURRENT
op
let r1_drop = v(vcp) - v(xlpf.zero)
let r1_hold_drawn = i(vhold)
print r1_drop r1_hold_drawn
alter ir1 dc = 0

* UP at code 8
alter vup dc = vddc
alter vupb dc = 0
dc vhold 0.25 0.85 0.05
let current = i(vhold)
wrdata up.dat current

* DN
alter vup dc = 0
alter vupb dc = vddc
alter vdn dc = vddc
alter vdnb dc = 0
dc vhold 0.25 0.85 0.05
let current = -i(vhold)
wrdata dn.dat current

* dummy buffer, both switches to the dummy branch
alter vdn dc = 0
alter vdnb dc = vddc
dc vhold 0.25 0.85 0.05
let offset = v(xcp.dummy) - v(vcp)
wrdata offset.dat offset

* UP over the codes
alter vup dc = vddc
alter vupb dc = 0
CODE_SWEEPS

* Icp settling after EN rises, UP at code 8 into 0.55 V
alter vcode dc = 8
alter vhold dc = 0.55
tran SETTLE_STEP SETTLE_STOP 0 SETTLE_STEP
let current = i(vhold)
wrdata settle.dat current v(vbp)
.endc
.end
"""

CODE_SWEEP = """alter vhold dc = {vcp}
dc vcode 0 15 1
let current = i(vhold)
wrdata codes_{mv}.dat current
"""


class BenchError(RuntimeError):
    pass


def deck_text():
    sweeps = "".join(CODE_SWEEP.format(vcp=vcp, mv=round(vcp * 1000)) for vcp in CODE_VCP)
    text = DECK.replace("CODE_SWEEPS\n", sweeps)
    for name, value in (("EN_RISE", EN_RISE), ("EN_EDGE", EN_RISE + 0.1e-9),
                        ("R1_CURRENT", R1_CURRENT), ("SETTLE_STEP", solver.BIAS_STEP),
                        ("SETTLE_STOP", SETTLE_STOP)):
        text = text.replace(name, f"{value:.6e}")
    return text


def read(run_dir, name):
    sweep, (values,) = measure.read_wrdata(run_dir / f"{name}.dat", 1)
    return sweep, values


def figures(run_dir, log):
    vcp_up, up = read(run_dir, "up")
    vcp_dn, dn = read(run_dir, "dn")
    vcp_off, offset = read(run_dir, "offset")

    # flatness and Icp
    icp_up = pump.current_at(vcp_up, up, "UP")
    icp_dn = pump.current_at(vcp_dn, dn, "DN")
    up_dev = pump.deviation_pct(vcp_up, up, "UP")
    dn_dev = pump.deviation_pct(vcp_dn, dn, "DN")
    out = {"icp_up_ua": icp_up * 1e6, "icp_dn_ua": icp_dn * 1e6,
           "up_dev_pct": up_dev, "dn_dev_pct": dn_dev,
           "current_dev_pct": max(abs(up_dev), abs(dn_dev)),
           "mismatch_pct": pump.mismatch_pct(icp_up, icp_dn)}

    # Icp times R1
    found = ngspice.figures(log)
    missing = [name for name in ("r1_drop", "r1_hold_idle", "r1_hold_drawn") if name not in found]
    if missing:
        raise BenchError(f"the deck printed no {', '.join(missing)}")
    returned = found["r1_hold_idle"] - found["r1_hold_drawn"]
    r1 = pump.filter_resistance(found["r1_drop"], R1_CURRENT, returned)
    out["r1_kohm"] = r1 * 1e-3
    out["icp_r1_up_v"] = icp_up * r1
    out["icp_r1_dn_v"] = icp_dn * r1

    # Icp settling after EN
    time_axis, (current, vbp) = measure.read_wrdata(run_dir / "settle.dat", 2)
    settle, final = blocks.settle_time(time_axis, current, EN_RISE, SETTLE_WINDOW, SETTLE_BAND)
    if not final > 0.5 * icp_up:
        raise BenchError(f"UP settles at {final * 1e6:.3g} uA after EN, "
                         f"against {icp_up * 1e6:.3g} uA in the DC sweep")
    out["vbp_settle_ns"] = settle * 1e9
    out["vbp_final_v"] = float(vbp[-1])

    # dummy buffer
    out["buffer_offset_mv"] = pump.buffer_offset(vcp_off, offset) * 1e3

    # DAC at each VCP
    reversals, dnl, low, high, lsb, sweeps = 0, 0.0, [], [], [], []
    for vcp in CODE_VCP:
        codes, currents = read(run_dir, f"codes_{round(vcp * 1000)}")
        if len(codes) != pump.CODES or abs(codes[0]) > 1e-9 or abs(codes[-1] - 15) > 1e-9:
            raise BenchError(f"the code sweep at {vcp} V does not run over codes 0 to 15")
        sweeps.append(currents)
        reversals += pump.dac_reversals(currents)
        dnl = max(dnl, abs(pump.dac_dnl_lsb(currents)))
        code_low, code_high, code_lsb = pump.dac_range_pct(currents)
        low.append(code_low)
        high.append(code_high)
        lsb.append(code_lsb)
        out[f"dac_lsb_ua_{round(vcp * 1000)}"] = pump.dac_lsb(currents) * 1e6
    out["code_dev_pct"] = pump.code_deviation_pct(*sweeps)
    out["current_dev_pct"] = max(out["current_dev_pct"], abs(out["code_dev_pct"]))
    out["dac_reversals"] = reversals
    out["dac_dnl_lsb"] = dnl
    out["dac_code0_pct"] = max(low)
    out["dac_code15_pct"] = min(high)
    out["dac_lsb_pct"] = lsb[CODE_VCP.index(pump.VCP_REFERENCE)]
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    args = parser.parse_args()
    if not args.dir:
        print("error: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1

    start = time.monotonic()
    print(f"solver: method {solver.METHOD}, settling step and maximum step "
          f"{solver.BIAS_STEP * 1e9:.2f} ns")
    try:
        run_dir = ngspice.prepare(args.dir, args.corner, CELLS, args.seed)
        log = ngspice.run(deck_text(), run_dir, "pump", timeout=600)
        out = figures(run_dir, log)
    except (ngspice.SimulationError, BenchError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
