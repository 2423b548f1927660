# ----------------------------------------------------------------------------
# closed_loop.py  Controller of sequencer.py closed around the Plant
# ----------------------------------------------------------------------------
from model.sequencer import Controller
from model.time_domain import CLK75, Outputs, Plant

TIME_LIMIT_CYCLES = 30000     # 400 us of CLK75


def lock_and_trim_times(params, seed=1):
    """Time from enable to LOCK, band search included, and from LOCK to the
    trim's first settled or saturated state, both in microseconds, from the
    controller of model/sequencer.py closed around the Plant of
    model/time_domain.py with blocks of 64.

    Raises RuntimeError when the search fails or either event does not come
    within TIME_LIMIT_CYCLES of CLK75."""
    plant = Plant(params, seed)
    controller = Controller()
    outputs = Outputs(whi=False, wlo=False, inwin=False, refok=True, arb=False)
    lock_cycle = trim_cycle = None
    for cycle in range(TIME_LIMIT_CYCLES):
        controller.step(outputs)
        if controller.search_failed:
            raise RuntimeError(f"band search failed on band {controller.band} "
                               f"after visiting {controller.visited}")
        if lock_cycle is None and controller.lock:
            lock_cycle = cycle
        if lock_cycle is not None and (controller.settled or controller.saturated):
            trim_cycle = cycle
            break
        outputs = plant.clock(controller.band, controller.code, controller.enables)
    if lock_cycle is None:
        raise RuntimeError(f"no lock within {TIME_LIMIT_CYCLES} CLK75 cycles "
                           f"(state {controller.state_name}, band {controller.band})")
    if trim_cycle is None:
        raise RuntimeError(f"trim not settled within {TIME_LIMIT_CYCLES} CLK75 cycles of enable")
    return lock_cycle * CLK75 * 1e6, (trim_cycle - lock_cycle) * CLK75 * 1e6
