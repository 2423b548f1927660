# ----------------------------------------------------------------------------
# loop.py  Whole-loop decks shared by the loop benches
# ----------------------------------------------------------------------------
"""Decks of the whole PLL (analog/pll.spice) with its bench around it.

The lock and cycles benches and the swap runs share these pieces: the
tuning points of the loaded oscillator, the band search, the free-running
pass that finds the FB phase, and the closed-loop run with its preset start.
"""
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ngspice                      # noqa: E402
import solver                       # noqa: E402
from model import measure, phase_domain, search  # noqa: E402

F_REF = 150e6
RATIO = 32
F_TARGET = F_REF * RATIO
T_REF = 1 / F_REF
FIXTURES = ROOT / "benches" / "fixtures"
PLL = ROOT / "analog" / "pll.spice"

ENABLES = ["EN_BIAS", "EN_VCO", "EN_DIV", "EN_PFD", "EN_CP", "EN_CMP", "EN_BUF"]


class BenchError(RuntimeError):
    pass


# ---- bench fixtures around the top level

def stimulus_lines(band, enables, ref=None, code=None):
    """Drivers for REF, the enables, the band bits and (without logic) the DAC bits.

    enables maps an enable name to the time it rises (None: held low).
    ref is (first_rise, n_cycles) or None for REF held low.
    """
    lines = [f".include {FIXTURES / 'driver.spice'}",
             "VDDA vdda 0 {vdd}",
             "VDDL vddl 0 {vdd}"]

    if ref is None:
        lines.append("Vref refsrc 0 0")
    else:
        first, _ = ref
        lines.append(f"Vref refsrc 0 pulse(0 {{vdd}} {first - 15e-12:.6e} 30p 30p "
                     f"{T_REF / 2 - 30e-12:.6e} {T_REF:.6e})")
    lines.append("Xdref vddl 0 refsrc REF driver")

    # Static levels reach the pins through 1 kohm, a gate's output resistance;
    # only an enable that steps during the run gets a driver.
    for name in ENABLES:
        rise = enables.get(name)
        node = name.lower()
        if rise is None or rise <= 0:
            lines.append(f"V{node} {node}src 0 {'0' if rise is None else '{vdd}'}")
            lines.append(f"R{node} {node}src {name} 1k")
        else:
            lines.append(f"V{node} {node}src 0 pwl(0 0 {rise:.6e} 0 {rise + 50e-12:.6e} {{vdd}})")
            lines.append(f"Xd{node} vddl 0 {node}src {name} driver")

    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        lines += [f"Vb{bit} b{bit}src 0 {level}", f"Rb{bit} b{bit}src B{bit} 1k"]

    if code is not None:
        for bit in range(4):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines += [f"Vd{bit} d{bit}src 0 {level}", f"Rd{bit} d{bit}src D{bit} 1k"]

    # ADC sampling load
    lines += ["Radcp OUTP adcp 20", "Cadcp adcp 0 250f",
              "Radcn OUTN adcn 20", "Cadcn adcn 0 250f"]
    return lines


def top_instance():
    ports = ("vdda 0 REF " + " ".join(ENABLES) +
             " B0 B1 B2 D0 D1 D2 D3 CLK75 ARB INWIN REFOK WHI WLO OUTP OUTN FB VCTRL")
    return [f".include {PLL}", f"Xpll {ports} pll"]


# bandgap nodes of the bias cell held for the operating point
# In a whole-loop deck gmin stepping fails and source stepping lands on a
# near-off state of the bandgap (VREF 64 mV at tt), from which the start-up
# takes about 100 ns. The bias cell alone finds its running state, so its own
# operating point at the run's corner gives the values held for the operating
# point of the larger decks. Fixed values from tt let the bandgap collapse at
# slow (VBE 0.56 V at 125 C against 0.72 V held), and the tank died in 32 ns.
BIAS_NODES = ("vg", "vno", "na", "nb", "vref")
BIAS_VREF_RANGE = (0.5, 0.9)
_bias_hold = None


def bias_op_deck():
    body = ["VDDA vdda 0 {vdd}", "Ven en 0 {vdd}",
            "Xbias vdda 0 en I_CP I_VCO I_DIV1 I_DIV2 I_DIV3 I_C2C I_BUF I_CMP bias"]
    body += [f"R{port} {port} vdda 30k" for port in
             ("I_CP", "I_VCO", "I_DIV1", "I_DIV2", "I_DIV3", "I_C2C", "I_BUF", "I_CMP")]
    control = [".control", "op"]
    control += [f"let bias_{node} = v(xbias.{node})" for node in BIAS_NODES]
    control += ["print " + " ".join(f"bias_{node}" for node in BIAS_NODES), ".endc"]
    return "\n".join(["* bias cell operating point", ".include header.spice",
                      ".include cells.spice", solver.option_line(), *body, *control,
                      ".end", ""])


def hold_bias(run_dir, behavioural=False):
    """Operating point of the bias cell alone at the run's corner, held by
    bias_lines in the decks that follow. A behavioural bias has no bandgap
    to hold."""
    global _bias_hold
    if behavioural:
        _bias_hold = {}
        return {}
    text = ngspice.run(bias_op_deck(), run_dir, "bias_op")
    found = ngspice.figures(text)
    missing = [node for node in BIAS_NODES if f"bias_{node}" not in found]
    if missing:
        raise BenchError(f"the bias operating point printed no {', '.join(missing)}")
    values = {node: found[f"bias_{node}"] for node in BIAS_NODES}
    low, high = BIAS_VREF_RANGE
    if not low <= values["vref"] <= high:
        raise BenchError(f"the bias cell alone settles at VREF {values['vref']:.3f} V, "
                         f"outside {low} to {high} V")
    _bias_hold = values
    print("bias_hold_v: " + " ".join(f"{node} {value:.4f}" for node, value in values.items()))
    return values


def bias_lines(instance):
    if _bias_hold is None:
        raise BenchError("no bias operating point to hold: the bench must call loop.hold_bias")
    if not _bias_hold:
        return []
    return [".ic " + " ".join(f"v({instance}.{node})={value:.4f}"
                              for node, value in _bias_hold.items())]


def preset_lines(vctrl, c1_node):
    """Initial conditions for the operating point: filter at the lock voltage,
    the bias on and a small tank imbalance so that the oscillator starts the
    same way every run."""
    return [f".ic v(VCTRL)={vctrl:.5f} v(xpll.VCP)={vctrl:.5f} v({c1_node})={vctrl:.5f}",
            ".ic v(xpll.TP)=0.75 v(xpll.TN)=0.65", *bias_lines("xpll.xbias")]


def deck(title, body, tstop, vectors, data_file, step=solver.TANK_STEP):
    control = [".control", *solver.control_lines(tstop, step),
               f"wrdata {data_file} " + " ".join(vectors),
               ".endc"]
    return "\n".join([f"* {title}", ".include header.spice", ".include cells.spice",
                      solver.option_line()] + body + control + [".end", ""])


def read_vectors(path, names):
    """Columns written by wrdata: a time column before each vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or len(data) < 10:
        raise BenchError(f"{path} holds {data.shape} values, not {len(names)} vectors")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


# ---- tuning points of the loaded oscillator

def tuning_deck(band, vctrl, tstop=8e-9, tune=None, vectors=("v(tp)", "v(tn)"),
                data_file="tune.dat", source_ohm=5e3):
    """The oscillator with its real loads: first divider stage, output buffer into
    the ADC load and the top-level wires, fed by the bias cell. `tune` replaces
    the constant control voltage source's value."""
    body = [f".include {FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}",
            "VDDL vddl 0 {vdd}",
            "Ven ensrc 0 {vdd}",
            "Ren ensrc en 1k"]
    for bit in range(3):
        level = "{vdd}" if band >> bit & 1 else "0"
        body += [f"Vb{bit} b{bit}src 0 {level}", f"Rb{bit} b{bit}src b{bit} 1k"]
    body += [
        "Xbias vdda 0 en icp ivco idiv1 idiv2 idiv3 ic2c ibuf icmp bias",
        "Xvco  vdda 0 en ivco VCTRL b0 b1 b2 tp tn ct vco",
        "Xcoil tp tn ct 0 coil",
        "Xbuf  vdda 0 en ibuf tp tn outp outn outbuf",
        "Xdiv1 vdda 0 idiv1 tp tn d1p d1n cml_div2 k=2",
        "Cwtp  tp 0 40f", "Cwtn tn 0 40f",
        "Cwd1p d1p 0 5f", "Cwd1n d1n 0 5f",
        "Cwop  outp 0 50f", "Cwon outn 0 50f",
        "Radcp outp adcp 20", "Cadcp adcp 0 250f",
        "Radcn outn adcn 20", "Cadcn adcn 0 250f",
        f"Vtune tune 0 {tune or f'{vctrl:.4f}'}", f"Rtune tune VCTRL {source_ohm:.0f}",
        ".ic v(tp)=0.75 v(tn)=0.65"]
    return deck(f"tuning point band {band} at {vctrl:.3f} V", body, tstop,
                list(vectors), data_file)


def tuning_point(run_dir, band, vctrl):
    ngspice.run(tuning_deck(band, vctrl), run_dir, "tune")
    time, wave = read_vectors(pathlib.Path(run_dir) / "tune.dat", ["tp", "tn"])
    diff = wave["tp"] - wave["tn"]
    keep = time > 5e-9
    rises = measure.edges(time[keep], diff[keep], 0.0, "rise")
    if len(rises) < 5:
        raise BenchError(f"band {band} at {vctrl:.3f} V: the oscillator did not start")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def find_lock_point(run_dir, voltages=(0.25, 0.45, 0.65, 0.85)):
    """The search on the tuning curves of the bands it visits, each measured
    when the search first asks for it."""
    curves = {}

    def curve(band):
        curves[band] = [tuning_point(run_dir, band, v) for v in voltages]
        return curves[band]

    result = search.band_search(list(voltages), curve, target=F_TARGET)
    if result.search_failed:
        raise BenchError(f"band search failed, bands visited {result.visited}")
    return result, curves


# ---- whole loop: free-running pass and closed-loop run

C1_NODE = "xpll.xlpf.zero"
RUN_ENABLES = {"EN_BIAS": 0, "EN_VCO": 0, "EN_DIV": 0, "EN_CP": 0, "EN_CMP": 0, "EN_BUF": 0}


def loop_body(band, vctrl, enables, ref=None, code=None, logic=()):
    body = stimulus_lines(band, enables, ref=ref, code=code)
    body += top_instance()
    body += list(logic)
    body += preset_lines(vctrl, C1_NODE)
    return body


REF_PROBE = 1e-9

# The PFD, the reference divider and the lock window take REF from refin, so
# the loop decks read REF edges there.
REF_PIN = "xpll.REFI"


def free_run(run_dir, band, vctrl, tstop=40e-9, code=8, logic=(), window=10e-9, name="free"):
    """The loop with the PFD held off: FB edges and the oscillator frequency
    over the last `window` of the run at the preset control voltage. REF runs
    from REF_PROBE, so that the delay to the PFD's REF pin can be read from
    the same run (ref_driver_delay)."""
    body = loop_body(band, vctrl, RUN_ENABLES, ref=(REF_PROBE, 0),
                     code=None if logic else code, logic=logic)
    vectors = ["v(FB)", "v(xpll.TP)", "v(xpll.TN)", f"v({REF_PIN})"]
    text = deck(f"free run band {band} at {vctrl:.4f} V", body, tstop, vectors, f"{name}.dat")
    ngspice.run(text, run_dir, name)
    time, (fb, tp, tn, _) = measure.read_wrdata(pathlib.Path(run_dir) / f"{name}.dat", 4)
    vdd, _ = ngspice.corner_vdd_temp()
    fb_edges = measure.edges(time, fb, vdd / 2, "rise")
    late = time > tstop - window
    rises = measure.edges(time[late], (tp - tn)[late], 0.0, "rise")
    if len(rises) < 10 or len(fb_edges) < 3:
        raise BenchError("the oscillator or the divider did not start in the free run")
    f_vco = (len(rises) - 1) / (rises[-1] - rises[0])
    periods = np.diff(fb_edges[-3:])
    if np.any(np.abs(periods * f_vco / RATIO - 1) > 0.02):
        raise BenchError(f"FB is not the oscillator divided by {RATIO}: FB periods {periods}, "
                         f"oscillator {f_vco / 1e9:.4f} GHz")
    return fb_edges, f_vco


def preset_lock(run_dir, band, vctrl, kvco, code=8, logic=(), tries=4, tolerance=3e-4,
                tstop=40e-9, window=10e-9):
    """Refine the preset control voltage until the free-running oscillator is
    within `tolerance` of the target, then return the FB edges of that pass."""
    for _ in range(tries):
        fb_edges, f_vco = free_run(run_dir, band, vctrl, tstop=tstop, code=code, logic=logic,
                                   window=window)
        error = f_vco / F_TARGET - 1
        if abs(error) < tolerance:
            return vctrl, fb_edges, f_vco
        vctrl -= (f_vco - F_TARGET) / kvco
        if not 0.2 < vctrl < 1.0:
            break
    raise BenchError(f"free-running oscillator at {f_vco / 1e9:.4f} GHz with VCTRL "
                     f"{vctrl:.3f} V did not reach {F_TARGET / 1e9:.3f} GHz")


def ref_driver_delay(run_dir, name="free"):
    """Delay from the REF source's mid-edge to the PFD's REF pin (REFI,
    through the port driver and refin) in a free run."""
    time, (_, _, _, ref) = measure.read_wrdata(pathlib.Path(run_dir) / f"{name}.dat", 4)
    vdd, _ = ngspice.corner_vdd_temp()
    pins = measure.edges(time, ref, vdd / 2, "rise")
    sources = REF_PROBE + T_REF * np.round((pins - REF_PROBE) / T_REF)
    delays = pins - sources
    if not 0 < np.median(delays) < 0.5e-9:
        raise BenchError(f"REF driver delay of {np.median(delays) * 1e12:.0f} ps is not plausible")
    return float(np.median(delays))


def first_ref_edge(fb_edges, phase_error, after=30e-9, delay=0.0):
    """REF source edge that puts the PFD's REF pin `phase_error` ahead of the
    first settled FB edge after `after`, given the delay to that pin."""
    settled = [edge for edge in fb_edges if edge > after]
    if not settled:
        raise BenchError("no FB edge after the oscillator settled")
    return settled[0] - phase_error - delay


# ---- DAC code read back at the REF edges

def print_codes(ref_edges, times, bits, vdd):
    """DAC code at every REF edge from the D0..D3 waveforms; prints the
    sequence of codes the trim passed through and the final code."""
    levels = [np.interp(ref_edges, times, bit) > vdd / 2 for bit in bits]
    codes = sum(level.astype(int) << k for k, level in enumerate(levels))
    sequence = [int(codes[0])] + [int(c) for k, c in enumerate(codes[1:], 1) if c != codes[k - 1]]
    print("code_sequence: " + " ".join(str(c) for c in sequence))
    print(f"final_code = {int(codes[-1])}")
    print(f"code_steps = {len(sequence) - 1}")
    return codes


# ---- trim logic through d_cosim

BRIDGE_DELAY = 0.5e-9
COSIM_DELAY = 10e-12


def trim_lines(run_dir, block_length, release, enable=True, fallback=False, preset=8,
               cosim_delay=COSIM_DELAY, enable_at=None):
    """The trim logic (rtl/trim.sv) on CLK75 and ARB, driving D0..D3. rst_n
    is released at `release` (None: held in reset, code 8); the preset code
    loads then. The code bits leave d_cosim `cosim_delay` after the clock
    reaches it. With `enable_at`, enable rises then and holds the preset
    code until that time."""
    import cosim
    cosim.build(run_dir)
    inputs = {"enable": int(enable), "fallback": int(fallback), "restart": 0}
    if release is None:
        lines = ["Vrst lg_rst 0 0"]
    else:
        lines = [f"Vrst lg_rst 0 pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {{vdd}})"]
    for name, value in inputs.items():
        if name == "enable" and enable_at is not None:
            lines.append(f"Venable lg_enable 0 pwl(0 0 {enable_at:.6e} 0 "
                         f"{enable_at + 100e-12:.6e} {{vdd}})")
        else:
            lines.append(f"V{name} lg_{name} 0 {'{vdd}' if value else '0'}")
    for bit in range(8):
        lines.append(f"Vlen{bit} lg_len{bit} 0 {'{vdd}' if block_length >> bit & 1 else '0'}")
    for bit in range(4):
        lines.append(f"Vpre{bit} lg_pre{bit} 0 {'{vdd}' if preset >> bit & 1 else '0'}")
    analog = ["CLK75", "lg_rst", "lg_enable", "lg_fallback", "lg_restart", "ARB"] + \
        [f"lg_len{bit}" for bit in range(8)] + [f"lg_pre{bit}" for bit in range(4)]
    digital = [f"lgd_{k}" for k in range(len(analog))]
    lines += [
        f"Alogic_in [{' '.join(analog)}] [{' '.join(digital)}] lg_in",
        # The inputs reach Icarus 0.5 ns after their analog edge, once the arbiter and the
        # reference divider have switched. An event at a busy time point that ngspice then
        # rejects would step d_cosim back in time, and Icarus cannot follow it back.
        f".model lg_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
        f"rise_delay={BRIDGE_DELAY:.3e} fall_delay={BRIDGE_DELAY:.3e}",
        # ivlng maps the node lists from the top bit down
        f"Alogic [{' '.join(reversed(digital))}] [lgq_6 lgq_5 lgq_4 lgq_3 lgq_2 lgq_1 lgq_0] lg_trim",
        '.model lg_trim d_cosim simulation="ivlng" sim_args=["trim_cosim.vvp"] '
        f'delay={cosim_delay:.3e}',
        "Alogic_out [lgq_0 lgq_1 lgq_2 lgq_3 lgq_4 lgq_5] [lg_d0 lg_d1 lg_d2 lg_d3 lg_sat lg_set] lg_out",
        ".model lg_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
    ]
    # a bridge output is a logic level, so each bit reaches its pin through
    # 1 kohm, the output resistance of a gate
    for bit in range(4):
        lines.append(f"Rdd{bit} lg_d{bit} D{bit} 1k")
    return lines


# ---- varactor load on VCTRL while oscillating

def varactor_load(run_dir, band, vctrl, step=0.02, source_ohm=1e3):
    """Charge drawn through the tuning resistor for a small VCTRL step, divided
    by the step: the oscillating varactor's load on the filter. The resistor is
    1 kohm here, so the step settles well inside the 6 ns after it."""
    tune = f"pwl(0 {vctrl:.4f} 8n {vctrl:.4f} 8.02n {vctrl + step:.4f})"
    text = tuning_deck(band, vctrl, tstop=14e-9, tune=tune, vectors=("v(tune)", "v(VCTRL)"),
                       data_file="load.dat", source_ohm=source_ohm)
    ngspice.run(text, run_dir, "load")
    time, (tune, node) = measure.read_wrdata(pathlib.Path(run_dir) / "load.dat", 2)
    current = (tune - node) / source_ohm
    before = (time > 6e-9) & (time < 8e-9)
    after = time > 8e-9
    baseline = np.trapezoid(current[before], time[before]) / (time[before][-1] - time[before][0])
    charge = np.trapezoid(current[after] - baseline, time[after])
    if not 0 < charge / step < 5e-12:
        raise BenchError(f"VCTRL load of {charge / step * 1e15:.0f} fF is not plausible")
    return charge / step


# ---- filter values at the corner

FILTER_GUESS = phase_domain.Filter(r1=10e3, c1=50e-12, c2=0.3e-12, r2=2.5e3, c3=0.3e-12)


def fitted_filter(run_dir):
    return phase_domain.fit_filter(*filter_impedance(run_dir), FILTER_GUESS)


def filter_impedance(run_dir, bias=0.55):
    """Z11 = V(VCP)/I and Z21 = V(VCTRL)/I of the lpf cell for a current into
    VCP, by an AC run at the corner; returns frequencies, Z11 and Z21."""
    text = "\n".join([
        "* loop filter impedance", ".include header.spice", ".include cells.spice",
        "Xlpf 0 vcp vctrl lpf",
        "Idrv 0 vcp dc 0 ac 1",
        f"Vbias bias 0 {bias}", "Rhold vcp bias 1G",
        ".control", "ac dec 10 10k 1G", "wrdata filter.dat v(vcp) v(vctrl)", ".endc", ".end", ""])
    ngspice.run(text, run_dir, "filter")
    path = pathlib.Path(run_dir) / "filter.dat"
    if not path.is_file():
        raise BenchError(f"no filter impedance file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or len(data) < 20:
        raise BenchError(f"{path} holds {data.shape} values, not two complex vectors")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


# ---- REF and FB pins of a hand-wired PFD

def ref_input(source, port, pin, suffix=""):
    """REF as the chip takes it: a bench driver into the port, refin, and
    the top level's wires on both sides of it."""
    return [f"Xdref{suffix} vddl 0 {source} {port} driver",
            f"Xrefin{suffix} vdda 0 {port} {pin} refin",
            f"CWref{suffix} {port} 0 10f", f"CWrefi{suffix} {pin} 0 10f"]


def fb_input(source, pin, suffix=""):
    """FB through the last stage of tspc_div4 (fixture fb_driver)."""
    return [f"Xdfb{suffix} vddl 0 {source} fbin{suffix} driver",
            f"Xfbd{suffix} vdda 0 fbin{suffix} {pin} fb_driver",
            f"CWfb{suffix} {pin} 0 10f"]


PIN_CYCLES = 3
PIN_SKEW_LIMIT = 30e-12


def pin_skew_deck(setting):
    tstop = 1e-9 + (PIN_CYCLES - 0.5) * T_REF
    body = [f".include {FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}", "Ven en 0 {vdd}",
            f"Vclk clksrc 0 pulse(0 {{vdd}} 1n 30p 30p {T_REF / 2 - 30e-12:.6e} {T_REF:.6e})",
            *ref_input("clksrc", "ref", "refi"), *fb_input("clksrc", "fb"),
            "Xpfd vdda 0 en refi fb up upb dn dnb pfd",
            "Cwup up 0 10f", "Cwdn dn 0 10f", "Cwupb upb 0 5f", "Cwdnb dnb 0 5f"]
    edges = 1e-9 + T_REF * np.arange(PIN_CYCLES)
    return setting.deck("REF and FB pins from one source", body, tstop, ["v(refi)", "v(fb)"],
                        "pins.dat", edges)


def pin_skew(run_dir, setting):
    """FB pin less REF pin (s) with both sources on the same edge, under
    `setting`. A deck that starts its FB source this much earlier puts the
    PFD's pins at zero skew."""
    ngspice.run(pin_skew_deck(setting), run_dir, "pins")
    times, (refi, fb) = measure.read_wrdata(pathlib.Path(run_dir) / "pins.dat", 2)
    vdd, _ = ngspice.corner_vdd_temp()
    skews = measure.phase_errors(measure.edges(times, refi, vdd / 2, "rise"),
                                 measure.edges(times, fb, vdd / 2, "rise"), period=T_REF)
    skew = float(np.mean(skews))
    if not abs(skew) < PIN_SKEW_LIMIT:
        raise BenchError(f"FB reaches the PFD {skew * 1e12:.1f} ps after REF from one source")
    print(f"pin_skew_ps: {setting.name} {skew * 1e12:.3f}")
    return skew


# ---- pump charge against the skew at the lock voltage

GAIN_SKEWS = (-100e-12, 0.0, 100e-12)
GAIN_LEAD_IN = 30e-9
GAIN_CYCLES = 6
GAIN_STAND_IN = 250e-15


def pump_gain_deck(vctrl, code, skews=GAIN_SKEWS, step=solver.CHARGE_STEP, tstop=None,
                   fb_advance=0.0):
    """One copy of bias, PFD, pump, DAC and filter for each REF to FB skew at
    the pins (FB later for a positive skew), REF through refin and FB through
    the divider's last stage, each from its own source. FB's sources start
    `fb_advance` early (pin_skew). The DAC holds `code` through 1 kohm.
    `tstop` shortens the run."""
    tstop = tstop or GAIN_LEAD_IN + (GAIN_CYCLES + 1.5) * T_REF
    body = [f".include {FIXTURES / 'driver.spice'}",
            "VDDA vdda 0 {vdd}", "VDDL vddl 0 {vdd}",
            "Ven ensrc 0 {vdd}", "Xden vddl 0 ensrc en driver",
            f"Vref refsrc 0 pulse(0 {{vdd}} 1n 30p 30p {T_REF / 2 - 30e-12:.6e} {T_REF:.6e})"]
    for bit in range(4):
        level = "{vdd}" if code >> bit & 1 else "0"
        body += [f"Vd{bit} d{bit}src 0 {level}", f"Rd{bit} d{bit}src d{bit} 1k"]
    nodes = []
    for k, skew in enumerate(skews):
        body += [
            f"Vfb{k} fbsrc{k} 0 pulse(0 {{vdd}} {1e-9 + skew - fb_advance:.6e} 30p 30p "
            f"{T_REF / 2 - 30e-12:.6e} {T_REF:.6e})",
            *ref_input("refsrc", f"ref{k}", f"refi{k}", str(k)),
            *fb_input(f"fbsrc{k}", f"fb{k}", str(k)),
            f"Xbias{k} vdda 0 en icp{k} ivco{k} idiv1{k} idiv2{k} idiv3{k} ic2c{k} ibuf{k} icmp{k} bias",
            f"Xpfd{k}  vdda 0 en refi{k} fb{k} up{k} upb{k} dn{k} dnb{k} pfd",
            f"Xcp{k}   vdda 0 en icp{k} up{k} upb{k} dn{k} dnb{k} pup{k} vbp{k} vcp{k} cp",
            f"Xdac{k}  vdda 0 vbp{k} d0 d1 d2 d3 pup{k} dac",
            f"Xlpf{k}  0 vcp{k} vctrl{k} lpf",
            f"Cwup{k} up{k} 0 10f", f"Cwdn{k} dn{k} 0 10f",
            f"Cvar{k} vctrl{k} 0 {GAIN_STAND_IN:.4e}",
            f".ic v(vctrl{k})={vctrl:.4f} v(vcp{k})={vctrl:.4f} v(xlpf{k}.zero)={vctrl:.4f}"]
        nodes += [f"v(xlpf{k}.zero)", f"v(vcp{k})", f"v(vctrl{k})"]
    return deck(f"pump gain at code {code}", body, tstop, nodes, "gain.dat", step=step)


def pump_charges(run_dir, vctrl, filt, code=8, skews=GAIN_SKEWS, step=solver.CHARGE_STEP,
                 tstop=None):
    """Net pump charge a cycle (C, into the filter) at each REF to FB skew."""
    advance = pin_skew(run_dir, solver.EdgeSetting("charge", spacing=0, coarse=step))
    ngspice.run(pump_gain_deck(vctrl, code, skews, step, tstop, advance), run_dir, "gain")
    times, waves = measure.read_wrdata(pathlib.Path(run_dir) / "gain.dat", 3 * len(skews))
    start = GAIN_LEAD_IN + 1e-9 - 0.5 * T_REF
    stop = start + GAIN_CYCLES * T_REF
    charges = []
    for k in range(len(skews)):
        zero, vcp, vctl = waves[3 * k:3 * k + 3]
        stored = filt.c1 * zero + filt.c2 * vcp + (filt.c3 + GAIN_STAND_IN) * vctl
        charges.append((np.interp(stop, times, stored) - np.interp(start, times, stored)) / GAIN_CYCLES)
    print("pump_gain_skews_ps: " + " ".join(f"{skew * 1e12:.0f}" for skew in skews))
    print("pump_gain_charge_fc: " + " ".join(f"{q * 1e15:.2f}" for q in charges))
    return np.array(charges)


def gain_of(skews, charges):
    slope = float(np.polyfit(np.asarray(skews), np.asarray(charges), 1)[0])
    if not 50e-6 < slope < 300e-6:
        raise BenchError(f"pump gain of {slope * 1e6:.1f} uA is not plausible")
    return slope
