# ----------------------------------------------------------------------------
# test_trim_rule.py  Trim rule in Python against the trim RTL
# ----------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cosim  # noqa: E402
import ngspice  # noqa: E402
from model import trim_rule  # noqa: E402
from model.trim_rule import TrimRule, simulate_static  # noqa: E402

RTL = ROOT / "rtl" / "trim.sv"
RESET_SYNC = ROOT / "rtl" / "reset_sync.sv"
BENCH = ROOT / "tests" / "trim_tb.sv"
DECK = ROOT / "benches" / "blocks" / "trim_cosim.sp"

LSB_PS = 5.0
RESET_ROWS = 2

# Row layout of the vector file: rst_n enable fallback restart block_len preset arb zero noise.
# arb 2 closes the loop in the testbench on (zero - code) * LSB_PS + noise.
# The rule starts on the edge of row RESET_ROWS + 2 and takes the ARB of row
# RESET_ROWS + j at its edge j, three rows later.
CLOSED = 2


# ============================================================================
# Icarus runs
# ============================================================================

@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    """Compiled testbench for a probe interval, compiled once per session."""
    folder = tmp_path_factory.mktemp("trim_rtl")
    images = {}

    def compiled(probe_log2=trim_rule.PROBE_LOG2):
        if probe_log2 not in images:
            for tool in ("iverilog", "vvp"):
                if shutil.which(tool) is None:
                    raise RuntimeError(f"{tool} is not installed")
            image = folder / f"trim_tb_{probe_log2}.vvp"
            proc = subprocess.run(["iverilog", "-g2012", "-Wall", f"-Ptrim_tb.PROBE_LOG2={probe_log2}",
                                   "-o", str(image), str(RTL), str(RESET_SYNC), str(BENCH)],
                                  capture_output=True, text=True)
            if proc.returncode != 0:
                raise RuntimeError(f"iverilog failed:\n{proc.stdout}{proc.stderr}")
            images[probe_log2] = image
        return images[probe_log2]

    compiled.folder = folder
    return compiled


def write_rows(path, rows):
    lines = [" ".join(f"{value:.17g}" if isinstance(value, float) else str(value) for value in row)
             for row in rows]
    path.write_text("\n".join(lines) + "\n")


def run_vectors(image, path):
    """Outputs before and after each edge as printed by the testbench."""
    proc = subprocess.run(["vvp", "-n", str(image), f"+vectors={path}", f"+lsb_ps={LSB_PS}"],
                          capture_output=True, text=True)
    text = proc.stdout + proc.stderr
    done = re.search(r"^DONE (\d+)$", proc.stdout, re.MULTILINE)
    if proc.returncode != 0 or "ERROR" in text or not done:
        raise RuntimeError(f"testbench failed (exit {proc.returncode}):\n{text[-2000:]}")
    samples = [line.split() for line in proc.stdout.splitlines() if re.match(r"^[01xz]{4} ", line)]
    if len(samples) != int(done.group(1)) or any(len(fields) != 8 for fields in samples):
        raise RuntimeError("testbench printed a different number of rows than it read")
    return samples


def known(fields):
    """(code, saturated, settled, stepped), failing on any unknown bit."""
    if re.search(r"[xXzZ]", "".join(fields)):
        raise AssertionError(f"unknown output {fields}")
    return (int(fields[0], 2), fields[1] == "1", fields[2] == "1", fields[3] == "1")


def run_rtl(bench, rows, probe_log2=trim_rule.PROBE_LOG2, name="vectors.txt"):
    path = bench.folder / name
    write_rows(path, rows)
    return run_vectors(bench(probe_log2), path)


def rtl_trace(samples):
    """Outputs after the start edge and after every later edge."""
    return [known(fields[4:]) for fields in samples[RESET_ROWS + 2:]]


# ============================================================================
# Stimulus
# ============================================================================

def open_rows(arb, block_length=8, preset=8, controls=None):
    """Rows that feed ARB straight; controls holds (enable, fallback, restart) a row."""
    count = len(arb)
    controls = controls or [(1, 0, 0)] * count
    rows = [(0, 1, 0, 0, block_length, preset, 0, 0.0, 0.0)] * RESET_ROWS
    rows += [(1, *controls[n], block_length, preset, int(arb[n]), 0.0, 0.0) for n in range(count)]
    return rows


def model_open(rows, probe_log2=trim_rule.PROBE_LOG2):
    """The rule on the synchronised ARB of open rows, edge by edge."""
    first = rows[RESET_ROWS]
    rule = TrimRule(block_length=first[4], preset=first[5], probe_log2=probe_log2)
    trace = []
    for j in range(len(rows) - RESET_ROWS - 2):
        row = rows[RESET_ROWS + 2 + j]
        rule.step(rows[RESET_ROWS + j][6], *row[1:4])
        trace.append((rule.code, rule.saturated, rule.settled, rule.stepped))
    return trace


def closed_rows(zeros, noise, block_length=8, preset=8, controls=None):
    """Rows that close the loop in the testbench, aligned with simulate_static."""
    count = len(zeros)
    controls = controls or [(1, 0, 0)] * count
    rows = [(0, 1, 0, 0, block_length, preset, CLOSED, 0.0, 0.0)] * RESET_ROWS
    for index in range(count + 3):
        sample = index - 1
        control = index - 3
        zero, error = (float(zeros[sample]), float(noise[sample])) if 0 <= sample < count else (0.0, 0.0)
        enable, fallback, restart = controls[control] if 0 <= control < count else (1, 0, 0)
        rows.append((1, enable, fallback, restart, block_length, preset, CLOSED, zero, error))
    return rows


def closed_case(bench, zero, noise_ps, seed, decisions, block_length=8, preset=8,
                probe_log2=trim_rule.PROBE_LOG2, controls=None):
    """The same closed loop in Python and on the RTL; both traces."""
    model = simulate_static(zero, LSB_PS, noise_ps, seed, decisions, block_length, preset,
                            probe_log2, controls=controls, outputs=True)
    zeros = np.broadcast_to(np.asarray(zero, dtype=float), (decisions,))
    noise = trim_rule.decision_noise(seed, decisions, noise_ps)
    rows = closed_rows(zeros, noise, block_length, preset, controls)
    rtl = rtl_trace(run_rtl(bench, rows, probe_log2))
    return model, rtl


def steps(trace):
    return [(index, entry[0]) for index, entry in enumerate(trace) if entry[3]]


def first(trace, position):
    return next(index for index, entry in enumerate(trace) if entry[position])


# ============================================================================
# Rule details
# ============================================================================

@pytest.mark.parametrize("length, total, sign", [
    (8, 6, 1), (8, -6, -1), (8, 4, 0), (8, -4, 0),
    (64, 48, 1), (64, -48, -1), (64, 46, 0),
    (5, 5, 1), (5, 3, 0), (255, 193, 1), (255, 191, 0),
    (0, 4, 1), (0, 2, 0),
])
def test_block_threshold(length, total, sign):
    assert TrimRule(block_length=length).asks(total) == sign


def test_run_and_garbled_decisions():
    codes = trim_rule.run([1] * 8 + [0] * 4 + [1] * 8, block_length=8, preset=3)
    assert codes[0] == 3 and codes[8] == 4 and codes[20] == 5
    with pytest.raises(ValueError):
        TrimRule().step(2)
    with pytest.raises(ValueError):
        TrimRule().step(None)
    with pytest.raises(ValueError):
        TrimRule(preset=16)
    with pytest.raises(ValueError):
        simulate_static(10.0, 0.0, 1.0, 1, 10)


# ============================================================================
# RTL against Python
# ============================================================================

def segment_stream(seed, count):
    """ARB in segments of random bias, from nearly always clear to nearly always set."""
    rng = np.random.default_rng(seed)
    arb = []
    while len(arb) < count:
        bias = rng.choice([0.01, 0.2, 0.45, 0.55, 0.8, 0.99])
        arb += list((rng.random(int(rng.integers(40, 1500))) < bias).astype(int))
    return arb[:count]


def control_stream(seed, count):
    """Mostly enabled, with short stretches of each control."""
    rng = np.random.default_rng(seed + 1000)
    controls = [(1, 0, 0)] * count
    for _ in range(count // 2500):
        start = int(rng.integers(0, count - 60))
        kind = int(rng.integers(0, 3))
        span = 1 if kind == 2 else int(rng.integers(1, 40))
        entry = [(0, 0, 0), (1, 1, 0), (1, 0, 1)][kind]
        for n in range(start, start + span):
            controls[n] = entry
    return controls


@pytest.mark.parametrize("seed, length, preset, probe_log2", [
    (1, 8, 8, 4), (2, 4, 0, 3), (3, 13, 15, 5), (4, 64, 6, 2), (5, 2, 10, 14), (6, 8, 8, 14),
])
def test_rtl_matches_model_on_random_streams(bench, seed, length, preset, probe_log2):
    count = 30000
    rows = open_rows(segment_stream(seed, count), length, preset, control_stream(seed, count))
    model = model_open(rows, probe_log2)
    rtl = rtl_trace(run_rtl(bench, rows, probe_log2))
    assert rtl == model
    assert sum(entry[3] for entry in model) > 20
    assert any(entry[2] for entry in model)


@pytest.mark.parametrize("pattern, length", [
    ([1], 8), ([0], 8), ([1, 0], 8), ([1] * 7 + [0], 8), ([1] * 6 + [0] * 2, 8),
    ([0] * 7 + [1], 8), ([1] * 3 + [0], 4), ([1] * 5, 5), ([1] * 40 + [0] * 8, 48),
    ([1, 1, 0], 255), ([1], 0), ([0], 1), ([1], 3),
])
def test_rtl_matches_model_on_patterns(bench, pattern, length):
    arb = (pattern * (6000 // len(pattern) + 1))[:6000]
    arb = arb[:2000] + [1 - bit for bit in arb[2000:4000]] + arb[4000:]
    rows = open_rows(arb, length, 7)
    assert rtl_trace(run_rtl(bench, rows, 4)) == model_open(rows, 4)


# ============================================================================
# Review cases
# ============================================================================

def test_zero_between_codes_holds(bench):
    # zero at 10.3 LSB, no noise: up from 8, one step back, then no change
    decisions = 44 + 2000 * 8 + 40
    model, rtl = closed_case(bench, 10.3, 0.0, 1, decisions)
    for trace in (model, rtl):
        assert steps(trace) == [(8, 9), (20, 10), (32, 11), (44, 10)]
        assert first(trace, 2) == 44
        assert all(entry[0] == 10 and entry[2] for entry in trace[44:])
    assert rtl == model


@pytest.mark.parametrize("length", [8, 64])
def test_zero_between_codes_step_times(length):
    trace = simulate_static(10.3, LSB_PS, 0.0, 1, 6 * length + 2000 * length, length, 8,
                            outputs=True)
    period = length + length // 2
    assert steps(trace) == [(length + k * period, code) for k, code in enumerate([9, 10, 11, 10])]
    assert {entry[0] for entry in trace[length + 3 * period:]} == {10}


def test_zero_near_code_settles_with_noise(bench):
    # zero at 8.05 LSB, 1 ps rms: two steps up from 6, then eight quiet blocks
    model, rtl = closed_case(bench, 8.05, 1.0, 7, 3000, block_length=64, preset=6)
    for trace in (model, rtl):
        assert steps(trace) == [(64, 7), (160, 8)]
        assert first(trace, 2) == 160 + 32 + 8 * 64
        assert first(trace, 2) <= 16 * 64 + 2 * 32
        assert all(entry[0] == 8 and entry[2] for entry in trace[704:])
    assert rtl == model


@pytest.mark.parametrize("seed", range(5))
def test_zero_near_code_settles_within_sixteen_blocks(seed):
    trace = simulate_static(8.05, LSB_PS, 1.0, seed, 64 * 200, 64, 8, outputs=True)
    assert first(trace, 2) <= 16 * 64
    assert {entry[0] for entry in trace} == {8}


def test_probe_steps_toward_bracket_and_back(bench):
    # probe after 16 settled blocks: one step toward c' and straight back
    model, rtl = closed_case(bench, 10.3, 0.0, 1, 400, probe_log2=4)
    for trace in (model, rtl):
        assert steps(trace) == [(8, 9), (20, 10), (32, 11), (44, 10),
                                (184, 11), (196, 10), (336, 11), (348, 10)]
        assert not trace[180][2] and trace[196][2]
    assert rtl == model


def drift_profile(interval):
    """Zero held at 10.3, up to 12.6, held, down to 7.6, held; hold ends."""
    pieces = [np.full(interval, 10.3), np.linspace(10.3, 12.6, 2 * interval),
              np.full(3 * interval, 12.6), np.linspace(12.6, 7.6, 3 * interval),
              np.full(3 * interval, 7.6)]
    ends = np.cumsum([len(piece) for piece in pieces])
    return np.concatenate(pieces), ends[2], ends[4]


def check_drift(trace, zeros, high_end, low_end, interval):
    codes = np.array([entry[0] for entry in trace[1:]])
    assert codes[high_end - 1] == 12 and trace[high_end][2]
    assert codes[low_end - 1] == 8 and trace[low_end][2]
    for end in (high_end, low_end):
        window = slice(end - interval, end)
        assert np.max(np.abs(codes[window] - zeros[window])) < 1.0


def test_drifting_zero_is_followed(bench):
    probe_log2 = 6
    interval = (1 << probe_log2) * 8
    zeros, high_end, low_end = drift_profile(interval)
    model, rtl = closed_case(bench, zeros, 0.0, 1, len(zeros), probe_log2=probe_log2)
    for trace in (model, rtl):
        check_drift(trace, zeros, high_end, low_end, interval)
    assert rtl == model


def test_drifting_zero_is_followed_at_full_probe_interval():
    interval = (1 << trim_rule.PROBE_LOG2) * 8
    zeros, high_end, low_end = drift_profile(interval)
    trace = simulate_static(zeros, LSB_PS, 0.0, 1, len(zeros), 8, 8, outputs=True)
    check_drift(trace, zeros, high_end, low_end, interval)


@pytest.mark.parametrize("zero, saturate_at, path", [
    (17.0, 116, [9, 10, 11, 12, 13, 14, 15, 8]),
    (-3.0, 128, [7, 6, 5, 4, 3, 2, 1, 0, 8]),
])
def test_saturation_returns_to_mid_code_and_holds(bench, zero, saturate_at, path):
    decisions = 3000
    controls = [(1, 0, 0)] * decisions
    controls[2000 - 1] = (1, 0, 1)
    model, rtl = closed_case(bench, zero, 0.0, 1, decisions, controls=controls)
    for trace in (model, rtl):
        assert first(trace, 1) == saturate_at
        changes = [trace[index][0] for index in range(1, 2000) if trace[index][0] != trace[index - 1][0]]
        assert changes == path
        assert all(entry[0] == 8 and entry[1] and not entry[2] for entry in trace[saturate_at:2000])
        assert trace[2000][0] == 8 and not trace[2000][1]
        assert trace[2008][0] == path[0]
    assert rtl == model


def test_fallback_holds_mid_code(bench):
    decisions = 1500
    controls = [(1, 1, 0)] * 600 + [(1, 0, 0)] * 300 + [(1, 1, 0)] * 600
    model, rtl = closed_case(bench, 12.7, 0.0, 1, decisions, preset=5, controls=controls)
    for trace in (model, rtl):
        assert {entry[0] for entry in trace[1:601]} == {8}
        assert not any(entry[3] for entry in trace[1:601])
        assert trace[600 + 8][0] == 9 and trace[900][0] == 12
        assert {entry[0] for entry in trace[901:]} == {8}
    assert rtl == model


def test_enable_low_keeps_the_preset(bench):
    decisions = 1500
    controls = [(0, 0, 0)] * 600 + [(1, 0, 0)] * 300 + [(0, 0, 0)] * 600
    model, rtl = closed_case(bench, 12.7, 0.0, 1, decisions, preset=5, controls=controls)
    for trace in (model, rtl):
        assert {entry[0] for entry in trace[:601]} == {5}
        assert trace[600 + 8][0] == 6 and trace[900][0] == 12
        assert {entry[0] for entry in trace[901:]} == {5}
    assert rtl == model


# ============================================================================
# Reset and file handling
# ============================================================================

def test_reset_leaves_every_output_known(bench):
    arb = [1] * 50 + [1, 0] * 125
    rows = open_rows(arb, 8, 11)
    rows[200] = (0, *rows[200][1:])
    rows[201] = (0, *rows[201][1:])
    samples = run_rtl(bench, rows, name="reset.txt")
    for fields in samples:
        known(fields[:4])
        known(fields[4:])

    # asserted before any clock edge and again in mid-run, without waiting for an edge
    assert known(samples[0][:4]) == (8, False, False, False)
    assert known(samples[199][4:])[0] != 8
    assert known(samples[200][:4]) == (8, False, False, False)

    # preset on the third edge after release
    assert known(samples[RESET_ROWS + 1][4:])[0] == 8
    assert known(samples[RESET_ROWS + 2][4:])[0] == 11
    assert known(samples[202 + 2][4:])[0] == 11


def test_missing_vector_file_fails(bench):
    with pytest.raises(RuntimeError, match="cannot open"):
        run_vectors(bench(), bench.folder / "absent.txt")


@pytest.mark.parametrize("line", [
    "1 1 0 0 8 8 1 0",
    "1 1 0 0 8 8 1 0 0 7",
    "1 1 0 0 8 8 x 0 0",
    "1 1 0 0 8 8 q 0 0",
    "1 1 0 0 8 8 3 0 0",
    "1 2 0 0 8 8 1 0 0",
    "1 1 0 0 8 16 1 0 0",
    "1 1 0 0 300 8 1 0 0",
])
def test_garbled_vector_fails(bench, line):
    path = bench.folder / "garbled.txt"
    path.write_text("0 1 0 0 8 8 0 0 0\n" + line + "\n1 1 0 0 8 8 0 0 0\n")
    with pytest.raises(RuntimeError, match="ERROR"):
        run_vectors(bench(), path)


# ============================================================================
# Co-simulation in ngspice
# ============================================================================

def deck_sequence(text):
    return [tuple(int(value) for value in match.groups())
            for match in re.finditer(r"^cycle (\d+) code (\d+) settled (\d) saturated (\d)$",
                                     text, re.MULTILINE)]


def test_cosim_deck_follows_the_model(tmp_path):
    text = cosim.run_deck(DECK, tmp_path / "run", timeout=300)

    # CLK75 rises at (k + 0.5) cycles, reset is released at 4 and ARB clears at 45,
    # so the start edge is at 6.5 and decision j was sampled at 4.5 + j
    decisions = [1 if 4.5 + j < 45 else 0 for j in range(1, 224)]
    rule = TrimRule(block_length=8, preset=6)
    trace = [(8, False, False)] * 7
    for decision in [0] + decisions:
        rule.step(decision)
        trace.append((rule.code, rule.settled, rule.saturated))
    expected = [(0, 8, 0, 0)]
    expected += [(cycle, code, int(settled), int(saturated))
                 for cycle, (code, settled, saturated) in enumerate(trace[:230])
                 if cycle and code != trace[cycle - 1][0]]
    assert deck_sequence(text) == expected
    figures = ngspice.figures(text)
    assert figures["final_code"] == 8 and figures["final_saturated"] == 1
    assert figures["steps"] == 12


def test_cosim_with_dead_logic_fails(tmp_path):
    # ivlng can hang on a missing image, so a stub with stuck outputs stands in
    run_dir = ngspice.prepare(tmp_path / "run", "tt", cells=())
    stub = tmp_path / "stub.sv"
    stub.write_text("`timescale 1ps / 1ps\n"
                    "module trim_cosim (input [17:0] in, output [6:0] out);\n"
                    "  assign out = 7'd0;\n"
                    "endmodule\n")
    cosim.build(run_dir, [stub])
    with pytest.raises(ngspice.SimulationError, match="reset"):
        ngspice.run(DECK.read_text(), run_dir, DECK.stem, timeout=300)


def test_cosim_build_without_source_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="missing"):
        cosim.build(tmp_path, [tmp_path / "absent.sv"])
