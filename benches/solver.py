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


def option_line():
    return f".option method={METHOD}"


def control_lines(tstop, max_step=TANK_STEP):
    """Commands that run the transient to tstop with the shared setting."""
    return [f"set xtrtol={XTRTOL}",
            f"tran {max_step:.4e} {tstop:.6e} 0 {max_step:.4e}"]


def spice_lines():
    """solver.spice for the plain block decks, which read the step in control."""
    return (f"{option_line()}\n"
            f".csparam tank_step={TANK_STEP:.6e}\n")


def describe(max_step=TANK_STEP):
    return (f"method {METHOD}, xtrtol {XTRTOL}, step and maximum step "
            f"{max_step * 1e12:.4f} ps")
