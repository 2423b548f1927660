# ----------------------------------------------------------------------------
# solver.py  Transient solver setting of every bench deck
# ----------------------------------------------------------------------------
"""One transient setting for every deck the benches write.

Any XSPICE part (d_cosim, a bridge) makes ngspice drop trtol to 1 for the
whole deck, which moves trap's frequency error on the tank by about 1 per
mille. Every deck therefore sets xtrtol to the default trtol, so that a
preset taken from one run holds in another.
"""

F_VCO = 4.8e9
T_REF = 1 / 150e6

METHOD = "trap"
XTRTOL = 7
STEPS_PER_CYCLE = 50

# Decks with the transistor tank: a fiftieth of the oscillator cycle. The
# settle deck (fitted oscillator) takes a fixed 50 ps, the finest step that
# its phase source allows at a useful cost. The zero-skew pump deck takes
# 20 ps, because at 50 ps its net charge no longer rises with every code.
TANK_STEP = 1 / (F_VCO * STEPS_PER_CYCLE)
PUMP_STEP = 50e-12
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
# The ISF run takes 100 steps an oscillator cycle, because a charge kick
# moves the edges by well under a fiftieth of the cycle.
BIAS_STEP       = 0.5e-9
RAMP_STEP       = 1e-9
WINDOW_STEP     = 5e-12
LOSS_STEP       = 20e-12
CYCLE_STEP      = 2e-12
ARBITER_STEP    = 0.5e-12
ISF_STEP        = 1 / (F_VCO * 100)
