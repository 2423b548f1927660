#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tuning.py  Oscillator band and Kvco figures from vco.sp
# ----------------------------------------------------------------------------
"""Run benches/blocks/vco.sp at one corner and print the tuning figures.

    python3 benches/blocks/tuning.py --corner tt --dir RUN
"""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ngspice  # noqa: E402

BANDS = 8
POINTS = 7
WINDOW = (0.25, 0.85)
TARGET = (4.70, 4.90)
LEAK_POINTS = 3
CELLS = ["bias", "vco", "coil", "outbuf", "cml_div2"]


def table(fig, name):
    return [[fig[f"{name}_b{b}_p{k}"] for k in range(POINTS)] for b in range(BANDS)]


def coverage(freq):
    """Gap-free range around the middle of the target, in GHz."""
    low = [min(row) for row in freq]
    high = [max(row) for row in freq]
    centre = sum(TARGET) / 2
    inside = [b for b in range(BANDS) if low[b] <= centre <= high[b]]
    if not inside:
        return 0.0, 0.0
    bottom = top = inside[0]
    while bottom > 0 and high[bottom - 1] >= low[bottom]:
        bottom -= 1
    while top < BANDS - 1 and low[top + 1] <= high[top]:
        top += 1
    return low[bottom], high[top]


def summary(fig):
    """Tuning figures from the raw figures of vco.sp, as (name, value, digits)
    rows. A missing figure raises KeyError, a band set with no usable point
    ValueError."""
    freq = table(fig, "f")
    vctrl = table(fig, "vc")
    charge = table(fig, "q")
    tank = table(fig, "tank")
    out = table(fig, "out")
    stress = table(fig, "stress")
    coil_q = [fig["coil_q_cold"], fig["coil_q_room"], fig["coil_q_hot"]]
    leak = [fig[f"leak_p{k}_na"] for k in range(LEAK_POINTS)]

    # spans and Kvco from the settled VCTRL of each point
    spans, kvco = [], []
    for b in range(BANDS):
        slopes = [(freq[b][k + 1] - freq[b][k]) / (vctrl[b][k + 1] - vctrl[b][k]) * 1e3
                  for k in range(POINTS - 1)]
        kvco.append(slopes)
        whole = (freq[b][-1] - freq[b][0]) / (vctrl[b][-1] - vctrl[b][0])
        spans.append(whole * (WINDOW[1] - WINDOW[0]) * 1e3)

    # band order, step and overlap
    ordered = all(freq[b][k] > freq[b - 1][k] for b in range(1, BANDS) for k in range(POINTS))
    steps = [(freq[b][3] - freq[b - 1][3]) * 1e3 for b in range(1, BANDS)]
    overlaps = [(max(freq[b - 1]) - min(freq[b])) / (max(freq[b]) - min(freq[b])) * 100
                for b in range(1, BANDS)]
    f_low, f_high = coverage(freq)

    # Kvco where the loop can lock, bands reaching into the target
    used = [b for b in range(BANDS) if max(freq[b]) >= TARGET[0] and min(freq[b]) <= TARGET[1]]
    kvco_used = [s for b in used for s in kvco[b]]
    kvco_all = [s for row in kvco for s in row]
    if not kvco_used:
        raise ValueError("no band reaches into 4.70 to 4.90 GHz")

    # VCTRL load from the charge drawn per step
    load = [(charge[b][k + 1] - charge[b][k]) / (vctrl[b][k + 1] - vctrl[b][k])
            for b in range(BANDS) for k in range(POINTS - 1)]

    # output swing over the target
    out_target = [out[b][k] for b in range(BANDS) for k in range(POINTS)
                  if TARGET[0] <= freq[b][k] <= TARGET[1]]

    rows = [(f"span_b{b}_mhz", spans[b], 1) for b in range(BANDS)]
    rows += [(f"step_b{b}_mhz", steps[b - 1], 1) for b in range(1, BANDS)]
    rows += [
        ("bands_ordered", int(ordered), 0),
        ("f_low_ghz", f_low, 4),
        ("f_high_ghz", f_high, 4),
        ("step_max_mhz", max(steps), 1),
        ("span_min_mhz", min(spans), 1),
        ("overlap_min_pct", min(overlaps), 1),
        ("kvco_min", min(kvco_used), 1),
        ("kvco_max", max(kvco_used), 1),
        ("kvco_all_min", min(kvco_all), 1),
        ("kvco_all_max", max(kvco_all), 1),
        ("vctrl_load_min_ff", min(load), 1),
        ("vctrl_load_max_ff", max(load), 1),
        ("tank_swing_min_mvpp", min(min(row) for row in tank), 1),
        ("tank_swing_max_mvpp", max(max(row) for row in tank), 1),
        ("out_swing_mvpp", min(out_target) if out_target else 0, 1 if out_target else 0),
        ("stress_max_v", max(max(row) for row in stress), 3),
    ]
    rows += [(f"leak_p{k}_na", leak[k], 1) for k in range(LEAK_POINTS)]
    rows += [
        ("vctrl_leak_na", max(abs(value) for value in leak), 1),
        ("coil_q_m40", coil_q[0], 2),
        ("coil_q_27", coil_q[1], 2),
        ("coil_q_125", coil_q[2], 2),
        ("ivco_ma", fig["ivco_ma"], 3),
        ("ibuf_ma", fig["ibuf_ma"], 3),
    ]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dir", required=True)
    args = parser.parse_args()

    run_dir = ngspice.prepare(args.dir, args.corner, CELLS)
    deck = (ROOT / "benches" / "blocks" / "vco.sp").read_text()
    fig = ngspice.figures(ngspice.run(deck, run_dir, name="vco"))
    try:
        rows = summary(fig)
    except KeyError as err:
        print(f"missing figure {err}")
        return 1
    except ValueError as err:
        print(f"error: {err}")
        return 1
    for name, value, digits in rows:
        print(f"{name} = {value:.{digits}f}")

    if not dict((name, value) for name, value, _ in rows)["bands_ordered"]:
        print("bands are not in order")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
