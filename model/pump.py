# ----------------------------------------------------------------------------
# pump.py  Pump and trim DAC figures from swept currents
# ----------------------------------------------------------------------------

import numpy as np

from model.measure import _increasing, _vector

VCP_REFERENCE   = 0.55   # V, where Icp and the flatness reference are taken
VCP_LOW         = 0.25   # V, control window
VCP_HIGH        = 0.85   # V
GRID_TOLERANCE  = 1e-6   # V
CODES           = 16
RETURN_TOLERANCE = 0.01  # share of the drawn current that must come back through VCP


def _point(vcp, value):
    hits = np.flatnonzero(np.abs(vcp - value) <= GRID_TOLERANCE)
    if hits.size == 0:
        raise ValueError(f"the sweep has no point at VCP {value} V")
    return int(hits[0])


def _window(vcp, values, name):
    vcp = _increasing(vcp, f"{name} VCP")
    values = _vector(values, name)
    if values.size != vcp.size:
        raise ValueError(f"{name} has {values.size} values against {vcp.size} VCP points")
    if vcp[0] > VCP_LOW + GRID_TOLERANCE or vcp[-1] < VCP_HIGH - GRID_TOLERANCE:
        raise ValueError(f"{name} covers {vcp[0]:.3f} to {vcp[-1]:.3f} V, "
                         f"not {VCP_LOW} to {VCP_HIGH} V")
    return vcp, values


def _sweep(vcp, current, name):
    vcp, current = _window(vcp, current, name)
    if np.any(current <= 0):
        raise ValueError(f"{name} holds a current that is not positive")
    return vcp, current


def _inside(vcp):
    return (vcp >= VCP_LOW - GRID_TOLERANCE) & (vcp <= VCP_HIGH + GRID_TOLERANCE)


def current_at(vcp, current, name="current"):
    """Current at the reference point of VCP."""
    vcp, current = _sweep(vcp, current, name)
    return float(current[_point(vcp, VCP_REFERENCE)])


def deviation_pct(vcp, current, name="current"):
    """Largest deviation from the current at VCP 0.55 V over the window, signed."""
    vcp, current = _sweep(vcp, current, name)
    deviation = 100 * (current[_inside(vcp)] / current[_point(vcp, VCP_REFERENCE)] - 1)
    return float(deviation[np.argmax(np.abs(deviation))])


def buffer_offset(vcp, offset, name="offset"):
    """Largest size of the dummy node's offset from VCP over the window."""
    vcp, offset = _window(vcp, offset, name)
    return float(np.max(np.abs(offset[_inside(vcp)])))


def mismatch_pct(up, down):
    """UP against DN, as a share of their mean."""
    up, down = float(up), float(down)
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError(f"UP {up!r} and DN {down!r} must be positive currents")
    return 200 * (up - down) / (up + down)


def _codes(currents, name):
    currents = _vector(currents, name)
    if currents.size != CODES:
        raise ValueError(f"{name} holds {currents.size} codes, not {CODES}")
    return currents


def code_deviation_pct(low, middle, high, name="codes"):
    """Largest deviation of any code's current at VCP 0.25 or 0.85 V from the
    same code at 0.55 V, signed, in percent."""
    low, middle, high = (_codes(values, f"{name} at {where}")
                         for values, where in ((low, "0.25 V"), (middle, "0.55 V"), (high, "0.85 V")))
    if np.any(middle <= 0):
        raise ValueError(f"{name} at 0.55 V holds a current that is not positive")
    deviation = 100 * (np.concatenate((low, high)) / np.tile(middle, 2) - 1)
    return float(deviation[np.argmax(np.abs(deviation))])


def dac_steps(currents, name="codes"):
    """Current step into each code from the one below, codes 1 to 15."""
    return np.diff(_codes(currents, name))


def dac_lsb(currents, name="codes"):
    """End-point LSB, (I15 - I0) / 15."""
    currents = _codes(currents, name)
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if lsb <= 0:
        raise ValueError(f"{name}: code 15 does not exceed code 0")
    return float(lsb)


def dac_reversals(currents, name="codes"):
    """Codes whose current does not exceed the code below."""
    return int(np.count_nonzero(dac_steps(currents, name) <= 0))


def dac_dnl_lsb(currents, name="codes"):
    """Largest differential non-linearity, signed, in end-point LSB."""
    steps = dac_steps(currents, name)
    dnl = steps / dac_lsb(currents, name) - 1
    return float(dnl[np.argmax(np.abs(dnl))])


def dac_range_pct(currents, name="codes"):
    """Codes 0 and 15 against code 8, and the LSB against code 8, in percent."""
    currents = _codes(currents, name)
    middle = currents[8]
    return (float(100 * (currents[0] / middle - 1)), float(100 * (currents[-1] / middle - 1)),
            float(100 * dac_lsb(currents, name) / middle))


# ----------------------------------------------------------------------------
# Filter resistance
# ----------------------------------------------------------------------------

def filter_resistance(drop, drawn, returned):
    """R1 from its drop with `drawn` taken from the zero node. The supply on
    VCP must have delivered the same current, else it took another path."""
    values = (drop, drawn, returned)
    if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in values):
        raise ValueError(f"drop, drawn and returned current {values!r} must be finite numbers")
    if not drawn > 0 or not drop > 0:
        raise ValueError(f"a drop of {drop!r} V at {drawn!r} A gives no resistance")
    if abs(returned - drawn) > RETURN_TOLERANCE * drawn:
        raise ValueError(f"{drawn!r} A was drawn from R1 but {returned!r} A came through VCP")
    return drop / drawn
