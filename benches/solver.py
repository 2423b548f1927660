# ----------------------------------------------------------------------------
# solver.py  Transient solver setting of every bench deck
# ----------------------------------------------------------------------------
"""One transient setting for every deck the benches write.

Any XSPICE part (d_cosim, a bridge) makes ngspice drop trtol to 1 for the
whole deck, which moves trap's frequency error on the tank by about 1 per
mille. Every deck therefore sets xtrtol to the default trtol, so that a
preset taken from one run holds in another.
"""
from dataclasses import dataclass

F_VCO = 4.8e9
T_REF = 1 / 150e6

METHOD = "trap"
XTRTOL = 7
STEPS_PER_CYCLE = 50

# Decks with the transistor tank: a fiftieth of the oscillator cycle. The
# settle deck (fitted oscillator) takes a fixed 50 ps, the finest step that
# its phase source allows at a useful cost.
TANK_STEP = 1 / (F_VCO * STEPS_PER_CYCLE)
PUMP_STEP = 50e-12

# The pump gain deck of the settle and step benches keeps 20 ps, the step its
# gain figures were taken at.
CHARGE_STEP = 20e-12

# PFD edge timing: the path match is judged to 2 ps.
EDGE_STEP = 1e-12

# ---- block decks
# Every deck in benches/blocks includes solver.spice from its run folder and
# passes these vectors to tran as its step and maximum step. The arbiter decks
# resolve a fraction of a picosecond of skew, and the bias and comparator decks
# follow microsecond ramps. The cosim deck reads its code on the cosim_grid.
BLOCK_STEPS = {
    "tank_step":    TANK_STEP,
    "edge_step":    EDGE_STEP,
    "arbiter_step": 0.5e-12,
    "switch_step":  2e-12,
    "gate_step":    5e-12,
    "window_step":  10e-12,
    "cosim_grid":   20e-12,
    "cosim_step":   100e-12,
    "ramp_step":    0.5e-9,
}


def option_line():
    return f".option method={METHOD}"


def control_lines(tstop, max_step=TANK_STEP):
    """Commands that run the transient to tstop with the shared setting."""
    return [f"set xtrtol={XTRTOL}",
            f"tran {max_step:.4e} {tstop:.6e} 0 {max_step:.4e}"]


def spice_lines():
    """solver.spice for the plain block decks, which read their steps in control."""
    lines = [option_line()]
    lines += [f".csparam {name}={step:.6e}" for name, step in BLOCK_STEPS.items()]
    return "\n".join(lines) + "\n"


def describe(max_step=TANK_STEP):
    return (f"method {METHOD}, xtrtol {XTRTOL}, step and maximum step "
            f"{max_step * 1e12:.4f} ps")


# ---- block decks of the model bench
# The ISF run takes the tank step, because the kicked copy and the copies
# that stand in for its twin share every step, so the interpolation error of
# their crossings largely cancels (doc/convergence.rst).
# The lockwin skew runs take WINDOW_STEP: INWIN is read against a 37.5 ps
# skew grid, and 20 ps gave the same window as 10 ps at every corner
# (doc/model.rst).
BIAS_STEP       = 0.5e-9
RAMP_STEP       = 2e-9
WINDOW_STEP     = 20e-12
LOSS_STEP       = 40e-12
CYCLE_STEP      = 4e-12
ARBITER_STEP    = 0.5e-12
ISF_STEP        = 1 / (F_VCO * 50)

# ---- edge setting of the pump-side decks

@dataclass(frozen=True)
class EdgeSetting:
    """Fine time points in a window around each REF source edge, a coarse
    maximum step elsewhere. The window holds the REF and FB source and pin
    edges, the arbiter's decision and the end of the reset pulse.

    A constant PWL source places a breakpoint every `spacing` inside the
    window. ngspice restarts its step at a tenth of the gap after each
    breakpoint and doubles it from there, so the largest step inside the
    window is about half the spacing."""
    name: str
    spacing: float          # breakpoint spacing in the windows (s), 0 for none
    coarse: float           # maximum step outside the windows (s)
    trtol: int = XTRTOL
    reltol: float = 1e-3
    start: float = 0.0      # window after each REF source edge (s)
    stop: float = 600e-12
    rshunt: float = 0.0     # resistance from every node to ground (ohm), 0 for none

    def describe(self):
        edges = (f"breakpoints every {self.spacing * 1e12:.2f} ps from "
                 f"{self.start * 1e12:.0f} to {self.stop * 1e12:.0f} ps after each REF "
                 f"source edge" if self.spacing else "no edge breakpoints")
        shunt = f", rshunt {self.rshunt:.0e} ohm" if self.rshunt else ""
        return (f"{self.name}: method {METHOD}, trtol {self.trtol}, reltol {self.reltol:g}"
                f"{shunt}, maximum step {self.coarse * 1e12:.1f} ps, {edges}")

    def option_line(self):
        shunt = f" rshunt={self.rshunt:.0e}" if self.rshunt else ""
        return f".option method={METHOD} trtol={self.trtol} reltol={self.reltol:g}{shunt}"

    def control_lines(self, tstop):
        return [f"set xtrtol={self.trtol}",
                f"tran {self.coarse:.4e} {tstop:.6e} 0 {self.coarse:.4e}"]

    def deck(self, title, body, tstop, vectors, data_file, ref_edges):
        control = [".control", *self.control_lines(tstop),
                   f"wrdata {data_file} " + " ".join(vectors), ".endc"]
        return "\n".join([f"* {title}", ".include header.spice", ".include cells.spice",
                          self.option_line(), *body, *self.edge_lines(ref_edges),
                          *control, ".end", ""])

    def edge_lines(self, ref_edges):
        """A constant source whose PWL corners are the edge breakpoints."""
        if not self.spacing:
            return []
        count = int(round((self.stop - self.start) / self.spacing))
        points, last = [], 0.0
        for edge in sorted(ref_edges):
            for k in range(count + 1):
                point = edge + self.start + k * self.spacing
                if point > last + 1e-15:
                    points.append(point)
                    last = point
        text = " ".join(f"{point:.9e} 0" for point in points)
        return [f"Vedges edgebp 0 pwl(0 0 {text})", "Redges edgebp 0 1meg"]

    def window_steps(self, times, ref_edges):
        """Largest time step inside the edge windows and outside them."""
        import numpy as np
        times = np.asarray(times, dtype=float)
        edges = np.sort(np.asarray(ref_edges, dtype=float))
        middles, steps = 0.5 * (times[:-1] + times[1:]), np.diff(times)
        nearest = np.clip(np.searchsorted(edges, middles - self.start, side="right") - 1,
                          0, edges.size - 1)
        offset = middles - edges[nearest]
        near = (offset >= self.start) & (offset < self.stop)
        inside = float(np.max(steps[near], initial=0.0))
        outside = float(np.max(steps[~near], initial=0.0))
        return inside, outside


# The setting of the pump-side decks that judge sub-picosecond timing (the
# trim's zero and the static phase error), chosen by benches/convergence.py.
# The window opens 80 ps ahead of the REF source edge because FB leads REF by
# up to 22 ps at slow. A FB source edge left at the coarse step moved the FB
# pin edge by up to 1.2 ps from cycle to cycle.
#
# Every node has 1 Tohm to ground. Without it the operating point of some
# mismatch samples failed gmin and source stepping, and ngspice then started
# the transient with VCTRL up to 0.2 V off its .ic. The shunt carries under
# 1 pA, far below any pump current.
EDGE = EdgeSetting("edge", spacing=4e-12, coarse=20e-12, start=-80e-12, rshunt=1e12)
