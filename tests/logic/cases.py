# ----------------------------------------------------------------------------
# cases.py  cocotb cases of pll_ctrl around the time-domain loop
# ----------------------------------------------------------------------------
import dataclasses
import os
import pathlib

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from model import search
from model.phase_domain import Filter
from model.closed_loop import lock_and_trim_times
from model.sequencer import Enables
from model.time_domain import T_REF, LoopParameters, Outputs, Plant

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
CASES = ROOT / "tests" / "cases"

PERIOD_PS       = 13334
CLK75           = 2 * T_REF
ICP             = 150e-6
FILTER          = Filter(r1=11e3, c1=40e-12, c2=0.6e-12, r2=5e3, c3=0.6e-12)
DRIFT_CYCLES    = 3000
TANK_DRIFT      = 0.01      # tank frequency change from -40 to 125 C
UP_HEADROOM     = 0.2       # VDD - VCP that the UP source and switch need (V)

# Block figures at each corner: reset pulse, comparator trips and lock window
# from the block benches (make blocks), VCTRL load from the settle bench. The
# DAC's LSB is a share of Icp from the pump bench on the six-unit DAC, and the
# zero code is where the trim bench settled on nominal devices with that DAC.
CORNERS = {
    #        T_D        LSB     WLO    WHI    window     load       zero code
    "tt":   (150.7e-12, 0.0494, 0.237, 0.859, 0.475e-9, 1241e-15,  7),
    "slow": (200.8e-12, 0.0486, 0.238, 0.852, 0.625e-9, 949e-15,   3),
    "fast": (112.3e-12, 0.0495, 0.238, 0.843, 0.375e-9, 1471e-15,  8),
}

# UP weaker at code 8 than code 15 can make up (+34 % at tt and fast)
BEYOND_DAC      = -0.45

# register addresses and fields
CTRL, BAND_OVR, DAC_OVR, TRIM_CFG, STATUS, BAND, DAC, LOL_COUNT = range(8)
ENABLE, FALLBACK, BAND_OVERRIDE, DAC_OVERRIDE, RESTART = (1 << bit for bit in range(5))
OFF, BIAS, VCO, SEARCH, ACQUIRE, TRIM, HOLD, LOCKED = range(8)
LOCK_BIT, SAT_BIT, SETTLED_BIT, FAILED_BIT = (1 << bit for bit in range(4))

ENABLE_PINS = ("en_bias", "en_vco", "en_div", "en_pfd", "en_cp", "en_cmp", "en_buf")
OUTPUT_PINS = ("band", "dac", "lock") + ENABLE_PINS


def corner_parameters(corner, zero=None, **changes):
    """Loop parameters on the committed tuning curves of a corner, with the
    pump mismatch that puts the trim's zero at `zero` (LSB)."""
    reset_pulse, lsb_share, wlo, whi, window, load, zero_code = CORNERS[corner]
    voltages, frequencies = search.read_tuning_csv(CASES / f"tuning_{corner}.csv")
    zero = zero_code if zero is None else zero
    params = LoopParameters(voltages, frequencies, ICP, lsb_share * ICP, reset_pulse, FILTER,
                            load, wlo_trip=wlo, whi_trip=whi, window=window,
                            mismatch=(8 - zero) * lsb_share)
    return dataclasses.replace(params, **changes)


def shifted_curves(corner, band, end, margin):
    """A corner's curves moved so that the `end` point (0 or -1) of `band`
    lies `margin` Hz above 4.8 GHz."""
    voltages, frequencies = search.read_tuning_csv(CASES / f"tuning_{corner}.csv")
    return frequencies - (frequencies[band, end] - search.TARGET_HZ - margin)


def record(name, text):
    path = os.environ.get("LOGIC_REPORT")
    if path:
        with open(path, "a") as report:
            report.write(f"{name}|{text}\n")


# ----------------------------------------------------------------------------
# Loop around the RTL
# ----------------------------------------------------------------------------

class Loop:
    """The RTL in a loop with Plant, one CLK75 cycle a step.

    Outputs are read at each falling edge, the plant runs the next two REF
    periods on them, and its WHI, WLO, INWIN, REFOK and ARB are driven for
    the next rising edge. Every output pin is checked for X and Z each cycle.
    """

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.plant = Plant(params, seed)
        self.pins = {name: getattr(dut, name) for name in OUTPUT_PINS}
        self.cycle = 0
        self.clock = Clock(dut.clk, PERIOD_PS, unit="ps")
        self.codes = []
        self.bands = []
        self.states = []
        self.locks = []
        self.mismatch_of = None
        self.watch = None

    def read(self, name):
        value = self.pins[name].value
        if not value.is_resolvable:
            raise AssertionError(f"{name} is unknown ({value}) at cycle {self.cycle}")
        return int(value)

    def check_known(self):
        return {name: self.read(name) for name in OUTPUT_PINS}

    def drive(self, outputs):
        dut = self.dut
        dut.whi.value = int(outputs.whi)
        dut.wlo.value = int(outputs.wlo)
        dut.inwin.value = int(outputs.inwin)
        dut.refok.value = int(outputs.refok)
        dut.arb.value = int(outputs.arb)

    async def reset(self, cycles=4):
        dut = self.dut
        self.drive(Outputs(False, False, False, True, False))
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wr.value = 0
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.check_known()
        self.clock.start()
        for _ in range(cycles):
            await FallingEdge(self.dut.clk)
        # the release passes a two-flop synchroniser before the registers take writes
        dut.rst_n.value = 1
        for _ in range(3):
            await FallingEdge(self.dut.clk)

    async def register(self, addr, data=None):
        """Write `data` to `addr` over one cycle, or read it; returns rdata."""
        dut = self.dut
        dut.addr.value = addr
        if data is not None:
            dut.wdata.value = data
            dut.wr.value = 1
            await self.run(1)
            dut.wr.value = 0
        await Timer(1, unit="ps")
        value = dut.rdata.value
        if not value.is_resolvable:
            raise AssertionError(f"rdata is unknown ({value}) at address {addr}")
        return int(value)

    async def run(self, cycles, until=None):
        """Step the loop; stop early when until(self) is true and return True."""
        clk = self.dut.clk
        for _ in range(cycles):
            await FallingEdge(clk)
            known = self.check_known()
            if self.watch is not None:
                self.watch(self)
            enables = Enables(*(bool(known[name]) for name in ENABLE_PINS))
            if self.mismatch_of is not None:
                self.plant.mismatch = self.mismatch_of(self)
            self.drive(self.plant.clock(known["band"], known["dac"], enables))
            self.cycle += 1
            self.codes.append(known["dac"])
            self.bands.append(known["band"])
            self.locks.append(known["lock"])
            if until is not None and until(self):
                return True
        return False

    async def stop_reference(self, seconds):
        """REF and so CLK75 stopped; the plant runs on, and LOCK is sampled."""
        self.clock.stop()
        locks = []
        for _ in range(round(seconds / CLK75)):
            await Timer(PERIOD_PS, unit="ps")
            known = self.check_known()
            enables = Enables(*(bool(known[name]) for name in ENABLE_PINS))
            self.drive(self.plant.clock(known["band"], known["dac"], enables, reference=False))
            await Timer(1, unit="ps")
            locks.append(self.read("lock"))
        self.clock.start()
        return locks

    async def status(self):
        value = await self.register(STATUS)
        return value, (value >> 4) & 7

    async def state(self):
        return (await self.status())[1]

    async def until_state(self, states, cycles):
        states = set(states) if isinstance(states, (set, tuple, list)) else {states}
        for _ in range(cycles):
            if await self.state() in states:
                return True
            await self.run(1)
        return False


def locked(loop):
    return loop.locks[-1] == 1


async def start(dut, params, seed=1, ctrl=ENABLE, trim_cfg=None):
    loop = Loop(dut, params, seed)
    await loop.reset()
    if trim_cfg is not None:
        await loop.register(TRIM_CFG, trim_cfg)
    await loop.register(CTRL, ctrl)
    return loop


async def lock_and_settle(loop, cycles=6000):
    """Run to LOCK and then to the trim's settled state; returns the cycles taken."""
    assert await loop.run(cycles, until=locked), f"no LOCK in {cycles} cycles"
    lock_cycle = loop.cycle

    def settled(loop):
        return loop.dut.trim_core.settled.value == 1 or loop.dut.trim_core.saturated.value == 1

    assert await loop.run(cycles, until=settled), f"trim not settled {cycles} cycles after LOCK"
    return lock_cycle, loop.cycle - lock_cycle


def saturated(loop):
    return loop.dut.trim_core.saturated.value == 1


def vctrl_inside(loop):
    params = loop.plant.params
    return params.wlo_trip < loop.plant.vctrl < params.whi_trip


# ----------------------------------------------------------------------------
# Start-up and search
# ----------------------------------------------------------------------------

async def cold_start(dut, corner):
    params = corner_parameters(corner)
    expected = search.band_search(params.voltages, params.frequencies,
                                  params.wlo_trip, params.whi_trip)
    model_lock, model_trim = lock_and_trim_times(params)
    loop = await start(dut, params)
    enabled = loop.cycle
    lock_cycle, trim_cycles = await lock_and_settle(loop)
    lock_time = (lock_cycle - enabled) * CLK75
    visited = [band for n, band in enumerate(loop.bands) if n == 0 or band != loop.bands[n - 1]]

    value, state = await loop.status()
    assert not expected.search_failed
    assert visited[-1] == expected.band, f"band {visited[-1]}, search rule {expected.band}"
    assert tuple(visited) == expected.visited, f"visited {visited}, rule {expected.visited}"
    assert lock_time < 30e-6, f"lock {lock_time * 1e6:.2f} us after enable"
    assert abs(lock_time * 1e6 - model_lock) < 0.2, \
        f"lock {lock_time * 1e6:.2f} us, model/sequencer.py {model_lock:.2f} us"
    assert not value & SAT_BIT and state in (TRIM, LOCKED), f"status {value:#x}"
    zero = CORNERS[corner][6]
    assert abs(loop.codes[-1] - zero) <= 1, f"code {loop.codes[-1]}, zero {zero}"
    assert vctrl_inside(loop), f"VCTRL {loop.plant.vctrl:.3f} V outside the window"
    record(f"cold_start_{corner}",
           f"band {visited[-1]} via {visited}, VCTRL {loop.plant.vctrl:.3f} V, lock "
           f"{lock_time * 1e6:.2f} us (model {model_lock:.2f} us), trim settled "
           f"{trim_cycles * CLK75 * 1e6:.2f} us later on code {loop.codes[-1]}")


@cocotb.test()
async def cold_start_tt(dut):
    await cold_start(dut, "tt")


@cocotb.test()
async def cold_start_slow(dut):
    await cold_start(dut, "slow")


@cocotb.test()
async def cold_start_fast(dut):
    await cold_start(dut, "fast")


async def search_to(dut, name, frequencies):
    params = corner_parameters("tt", frequencies=frequencies)
    expected = search.band_search(params.voltages, params.frequencies,
                                  params.wlo_trip, params.whi_trip)
    loop = await start(dut, params)
    got_lock = await loop.run(6000, until=locked)
    value, state = await loop.status()
    band = loop.bands[-1]
    visited = [band for n, band in enumerate(loop.bands) if n == 0 or band != loop.bands[n - 1]]
    if expected.search_failed:
        assert not got_lock and value & FAILED_BIT and state == SEARCH
        assert band == expected.band, f"band {band}, search rule {expected.band}"
        assert tuple(visited) == expected.visited, f"visited {visited}, rule {expected.visited}"
        assert await loop.register(BAND) == band
        record(name, f"search failed on band {band} after {len(visited) - 1} steps, "
                     f"LOCK never set")
    else:
        assert got_lock and not value & FAILED_BIT
        assert band == expected.band and band in (0, 7), f"band {band}, rule {expected.band}"
        assert tuple(visited) == expected.visited, f"visited {visited}, rule {expected.visited}"
        record(name, f"band {band} after {len(expected.visited) - 1} steps, "
                     f"lock {loop.cycle * CLK75 * 1e6:.2f} us")


@cocotb.test()
async def search_top_band(dut):
    # band 6 ends 10 MHz short of the target
    await search_to(dut, "search_top_band", shifted_curves("tt", 6, -1, -10e6))


@cocotb.test()
async def search_bottom_band(dut):
    # band 1 starts 10 MHz above the target
    await search_to(dut, "search_bottom_band", shifted_curves("tt", 1, 0, 10e6))


@cocotb.test()
async def search_failed(dut):
    # band 7 ends 50 MHz short of the target
    await search_to(dut, "search_failed", shifted_curves("tt", 7, -1, -50e6))


@cocotb.test()
async def search_failed_low(dut):
    # band 0 starts 50 MHz above the target
    await search_to(dut, "search_failed_low", shifted_curves("tt", 0, 0, 50e6))


@cocotb.test()
async def search_gap_fails(dut):
    # band 4 ends 30 MHz under the target and band 5 starts 30 MHz over it
    voltages, frequencies = search.read_tuning_csv(CASES / "tuning_tt.csv")
    frequencies = frequencies - (frequencies[4, -1] - search.TARGET_HZ + 30e6)
    frequencies[5:] += search.TARGET_HZ + 30e6 - frequencies[5, 0]
    await search_to(dut, "search_gap_fails", frequencies)


# ----------------------------------------------------------------------------
# Reference loss, loss of lock, drift
# ----------------------------------------------------------------------------

@cocotb.test()
async def reference_stopped(dut):
    loop = await start(dut, corner_parameters("tt"))
    await lock_and_settle(loop)
    band = loop.bands[-1]

    locks = await loop.stop_reference(2e-6)
    first_low = locks.index(0) if 0 in locks else None
    assert first_low is not None and first_low <= 1, f"LOCK held {first_low} cycles without REF"
    assert not any(locks[first_low:])
    vctrl_low = loop.plant.vctrl

    relocked = await loop.run(6000, until=locked)
    assert relocked, "no relock after REF returned"
    assert loop.bands[-1] == band, f"band {loop.bands[-1]} after relock, {band} before"
    count = await loop.register(LOL_COUNT)
    assert count == 1, f"LOL_COUNT {count}"
    record("reference_stopped", f"LOCK low {(first_low + 1) * PERIOD_PS / 1e3:.1f} ns after REF "
           f"stopped, VCTRL fell to {vctrl_low:.3f} V in 2 us, relocked on band {band}, LOL_COUNT 1")


@cocotb.test()
async def loss_of_lock_and_relock(dut):
    loop = await start(dut, corner_parameters("tt"))
    await lock_and_settle(loop)

    # a 2 ns jump of the divider phase leaves the window for many samples
    loop.plant.remaining += 2e-9 * loop.plant.frequency(loop.bands[-1], loop.plant.vctrl)
    lost = await loop.run(200, until=lambda loop: loop.locks[-1] == 0)
    assert lost, "LOCK held through a 2 ns phase jump"
    lost_cycle = loop.cycle
    assert await loop.state() == ACQUIRE
    assert await loop.run(6000, until=locked), "no relock"
    assert await loop.register(LOL_COUNT) == 1
    await loop.register(LOL_COUNT, 0)
    assert await loop.register(LOL_COUNT) == 0
    record("loss_of_lock_and_relock", f"lost after a 2 ns jump, relocked "
           f"{(loop.cycle - lost_cycle) * CLK75 * 1e6:.2f} us later, LOL_COUNT 1 then cleared")


def curves_locking_at(corner, band, vctrl):
    """A corner's curves moved so that `band` runs at 4.8 GHz at `vctrl`."""
    voltages, frequencies = search.read_tuning_csv(CASES / f"tuning_{corner}.csv")
    return frequencies - (np.interp(vctrl, voltages, frequencies[band]) - search.TARGET_HZ)


async def temperature_drift(dut, name, corner, vctrl_start, change, step):
    """Lock on band 4 at `vctrl_start`, then scale the tank by 1 + `change`
    over DRIFT_CYCLES, with UP losing current near the supply."""
    params = corner_parameters(corner, frequencies=curves_locking_at(corner, 4, vctrl_start),
                               supply=1.14, up_headroom=UP_HEADROOM)
    loop = await start(dut, params)
    await lock_and_settle(loop)
    band_start, vctrl_locked = loop.bands[-1], loop.plant.vctrl
    assert band_start == 4, f"search ended on band {band_start}"

    for n in range(DRIFT_CYCLES):
        loop.plant.frequency_scale = 1 + change * (n + 1) / DRIFT_CYCLES
        await loop.run(1)
    await loop.run(6000, until=lambda loop: locked(loop) and vctrl_inside(loop))
    await loop.run(40 * 64)

    value, state = await loop.status()
    zero = CORNERS[corner][6]
    assert loop.bands[-1] == band_start + step, \
        f"band {loop.bands[-1]} after the drift, {band_start} before"
    assert value & LOCK_BIT and state in (TRIM, LOCKED), f"status {value:#x}"
    assert not value & SAT_BIT, f"SAT set at VCTRL {loop.plant.vctrl:.3f} V"
    assert vctrl_inside(loop), f"VCTRL {loop.plant.vctrl:.3f} V outside the window"
    assert abs(loop.codes[-1] - zero) <= 1, f"code {loop.codes[-1]}, zero {zero}"
    assert await loop.register(LOL_COUNT) == 1
    record(name, f"band {band_start} at {vctrl_locked:.3f} V, tank {change * 100:+.0f} %: "
                 f"band {loop.bands[-1]} at {loop.plant.vctrl:.3f} V, code {loop.codes[-1]}, "
                 f"LOL_COUNT 1, no SAT")


@cocotb.test()
async def temperature_drift_warming(dut):
    # cold die locked just under the WHI trip, then warmed to 125 C
    await temperature_drift(dut, "temperature_drift_warming", "fast", 0.83, -TANK_DRIFT, 1)


@cocotb.test()
async def temperature_drift_cooling(dut):
    # hot die locked just over the WLO trip, then cooled to -40 C
    await temperature_drift(dut, "temperature_drift_cooling", "slow", 0.26, TANK_DRIFT, -1)


@cocotb.test()
async def saturated_then_reband(dut):
    # UP sags high in the window and saturates the trim, then the re-band clears SAT
    loop = await start(dut, corner_parameters("fast", mismatch=BEYOND_DAC))
    assert await loop.run(6000, until=locked), "no LOCK"
    band = loop.bands[-1]
    assert await loop.run(8000, until=saturated), f"no SAT with UP {-BEYOND_DAC * 100:.0f} % weak"
    loop.plant.mismatch = corner_parameters("fast").mismatch
    await loop.run(1000)
    value, _ = await loop.status()
    assert value & SAT_BIT and loop.codes[-1] == 8, f"SAT not held (status {value:#x})"

    for n in range(3000):
        loop.plant.frequency_scale = 1 - 0.03 * (n + 1) / 3000
        await loop.run(1)
    assert await loop.run(8000, until=lambda loop: loop.bands[-1] > band and locked(loop)), \
        "no re-band and relock"
    relock = loop.cycle
    await loop.run(8000)
    value, state = await loop.status()
    path = [code for n, code in enumerate(loop.codes[relock:], relock) if code != loop.codes[n - 1]]
    zero = CORNERS["fast"][6]
    assert not value & SAT_BIT and value & LOCK_BIT, f"status {value:#x} after re-band"
    assert value & SETTLED_BIT and abs(loop.codes[-1] - zero) <= 1, \
        f"trim on code {loop.codes[-1]} (path {path}), zero {zero}"
    record("saturated_then_reband", f"SAT set on band {band} and held at code 8, re-band to "
           f"{loop.bands[-1]} cleared it, trim {path} settled on code {loop.codes[-1]}")


# ----------------------------------------------------------------------------
# Trim saturation and fallback
# ----------------------------------------------------------------------------

@cocotb.test()
async def mismatch_beyond_dac(dut):
    loop = await start(dut, corner_parameters("tt", mismatch=BEYOND_DAC))
    assert await loop.run(6000, until=locked), "no LOCK"
    assert await loop.run(8000, until=saturated), "no SAT"
    top = max(loop.codes)
    saturated_cycle = loop.cycle
    await loop.run(50 * 64)
    value, state = await loop.status()
    held = loop.codes[saturated_cycle + 1:]
    assert top == 15 and value & SAT_BIT and value & LOCK_BIT and state == LOCKED
    assert set(held) == {8}, f"codes {sorted(set(held))} after SAT"

    # restart clears SAT and runs the sequence again
    await loop.register(CTRL, ENABLE | RESTART)
    await loop.run(3)
    value, state = await loop.status()
    assert not value & (SAT_BIT | LOCK_BIT) and state == BIAS, f"status {value:#x} after restart"
    assert await loop.register(CTRL) == ENABLE
    record("mismatch_beyond_dac", f"UP {-BEYOND_DAC * 100:.0f} % weak: code reached {top}, "
           f"SAT set, code 8 held for {len(held) // 64} blocks with LOCK, SAT cleared by restart")


@cocotb.test()
async def fallback(dut):
    loop = await start(dut, corner_parameters("tt", zero=12), ctrl=ENABLE | FALLBACK)
    assert await loop.run(6000, until=locked), "no LOCK"
    await loop.run(30 * 64)
    value, state = await loop.status()
    assert state == HOLD and value & LOCK_BIT and set(loop.codes) == {8}

    await loop.register(CTRL, ENABLE)
    assert await loop.run(6000, until=lambda loop: loop.dut.trim_core.settled.value == 1)
    assert abs(loop.codes[-1] - 12) <= 1 and await loop.state() in (TRIM, LOCKED)
    await loop.register(CTRL, ENABLE | FALLBACK)
    await loop.run(4)
    assert loop.codes[-1] == 8 and await loop.state() == HOLD
    record("fallback", f"HOLD at code 8 for 30 blocks with the zero at 12, trim to "
           f"{max(loop.codes)} when released, code 8 again in fallback")


# ----------------------------------------------------------------------------
# Registers and reset
# ----------------------------------------------------------------------------

async def check_registers(loop, state):
    """Write the override and configuration registers, read every register."""
    saved = [await loop.register(addr) for addr in (BAND_OVR, DAC_OVR, TRIM_CFG)]
    for addr, value, mask in ((BAND_OVR, 0x5d, 0x07), (DAC_OVR, 0xa3, 0x0f), (TRIM_CFG, 0x3c, 0xff)):
        await loop.register(addr, value)
        got = await loop.register(addr)
        assert got == value & mask, f"register {addr} reads {got:#x} after {value:#x} in {state}"
    for addr, value in zip((BAND_OVR, DAC_OVR, TRIM_CFG), saved):
        await loop.register(addr, value)

    # read-only registers ignore writes
    before = await loop.register(BAND)
    await loop.register(BAND, before ^ 7)
    assert await loop.register(BAND) == loop.read("band")
    assert await loop.register(DAC) == loop.read("dac")
    assert (await loop.register(STATUS) >> 4) & 7 == await loop.state()


@cocotb.test()
async def register_writes_every_state(dut):
    loop = await start(dut, corner_parameters("tt"), ctrl=0)
    seen = {}
    assert await loop.state() == OFF
    await check_registers(loop, "OFF")
    seen[OFF] = loop.cycle
    await loop.register(CTRL, ENABLE)
    for state in (BIAS, VCO, SEARCH, ACQUIRE, TRIM, LOCKED):
        assert await loop.until_state(state, 6000), f"state {state} never reached"
        await check_registers(loop, state)
        seen[state] = loop.cycle

    # overrides
    await loop.register(DAC_OVR, 3)
    await loop.register(BAND_OVR, 6)
    await loop.register(CTRL, ENABLE | DAC_OVERRIDE)
    await loop.run(2)
    assert loop.read("dac") == 3 and await loop.register(DAC) == 3
    await loop.register(CTRL, ENABLE | BAND_OVERRIDE)
    await loop.run(2)
    assert loop.read("band") == 6 and await loop.register(BAND) == 6
    await loop.register(CTRL, ENABLE)
    await loop.run(2)
    assert loop.read("band") == loop.bands[seen[LOCKED] - 1]

    await loop.register(CTRL, ENABLE | FALLBACK)
    assert await loop.until_state(HOLD, 6000)
    await check_registers(loop, "HOLD")
    seen[HOLD] = loop.cycle
    await loop.register(CTRL, 0)
    await loop.run(2)
    assert await loop.state() == OFF and loop.read("en_bias") == 0
    record("register_writes_every_state", "written and read back in "
           + ", ".join(("OFF", "BIAS", "VCO", "SEARCH", "ACQUIRE", "TRIM", "HOLD", "LOCKED")[s]
                       for s in sorted(seen)) + "; DAC and band overrides applied and released")


@cocotb.test()
async def reset_in_mid_trim(dut):
    loop = await start(dut, corner_parameters("tt", zero=12))
    assert await loop.run(6000, until=locked), "no LOCK"
    assert await loop.run(3000, until=lambda loop: loop.codes[-1] == 10)
    await Timer(3, unit="ns")
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    known = loop.check_known()
    assert known["dac"] == 8 and known["band"] == 4 and known["lock"] == 0
    assert not any(known[name] for name in ENABLE_PINS)
    for addr, value in ((CTRL, 0), (TRIM_CFG, 0x10), (STATUS, 0), (LOL_COUNT, 0)):
        assert await loop.register(addr) == value

    await loop.run(3)
    dut.rst_n.value = 1
    await loop.run(3)
    assert await loop.state() == OFF
    await loop.register(CTRL, ENABLE)
    lock_cycle, _ = await lock_and_settle(loop)
    assert abs(loop.codes[-1] - 12) <= 1
    record("reset_in_mid_trim", f"reset at code 10: outputs at reset values at once, "
           f"relocked and trimmed to code {loop.codes[-1]}")


@cocotb.test()
async def reset_outputs_known(dut):
    loop = Loop(dut, corner_parameters("tt"))
    loop.drive(Outputs(False, False, False, True, False))
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.wr.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    before_clock = loop.check_known()
    for addr in range(8):
        await loop.register(addr)
    loop.clock.start()
    await loop.run(4)
    dut.rst_n.value = 1
    await loop.register(CTRL, ENABLE)
    await loop.run(400)
    for addr in range(8):
        await loop.register(addr)
    assert before_clock["dac"] == 8 and before_clock["band"] == 4
    record("reset_outputs_known", "every output and register known from reset, "
           f"before the first clock edge, for {loop.cycle} cycles")


# ----------------------------------------------------------------------------
# Trim cases of the first review
# ----------------------------------------------------------------------------

def blocks_since(loop, start_cycle, length=64):
    return (loop.cycle - start_cycle) / length


@cocotb.test()
async def r1_zero_10p3_holds(dut):
    loop = await start(dut, corner_parameters("tt", zero=10.3))
    await lock_and_settle(loop)
    settled_cycle = loop.cycle
    code = loop.codes[-1]
    await loop.run(2000 * 64)
    changes = sum(a != b for a, b in zip(loop.codes[settled_cycle:], loop.codes[settled_cycle + 1:]))
    assert code in (10, 11) and changes == 0, f"code {code}, {changes} changes in 2000 blocks"
    record("r1_zero_10p3_holds", f"code {code} held for 2000 blocks, no change")


@cocotb.test()
async def r1_zero_8p05_noise_settles(dut):
    loop = await start(dut, corner_parameters("tt", zero=8.05, arbiter_noise=1e-12))
    assert await loop.run(6000, until=locked), "no LOCK"
    lock_cycle = loop.cycle
    done = await loop.run(16 * 64 + 64,
                          until=lambda loop: loop.dut.trim_core.settled.value == 1)
    blocks = blocks_since(loop, lock_cycle)
    assert done and blocks <= 16, f"not settled within 16 blocks ({blocks:.1f})"
    assert loop.codes[-1] in (7, 8, 9)
    record("r1_zero_8p05_noise_settles", f"settled on code {loop.codes[-1]} "
           f"{blocks:.1f} blocks after LOCK with 1 ps rms on the arbiter")


@cocotb.test()
async def r1_drifting_zero(dut):
    # probe every 2^8 blocks of 16, so that the drift spans a few probes
    interval = 256 * 16
    params = corner_parameters("tt", zero=10.3)
    loop = await start(dut, params, trim_cfg=(3 << 6) | 4)
    await lock_and_settle(loop)
    lsb = params.dac_lsb / ICP
    pieces = [np.full(interval, 10.3), np.linspace(10.3, 12.6, 2 * interval),
              np.full(3 * interval, 12.6), np.linspace(12.6, 7.6, 3 * interval),
              np.full(3 * interval, 7.6)]
    zeros = np.concatenate(pieces)
    high_end, low_end = np.cumsum([len(piece) for piece in pieces])[[2, 4]]
    first = loop.cycle

    loop.mismatch_of = lambda loop: (8 - zeros[loop.cycle - first]) * lsb
    await loop.run(len(zeros))
    codes = np.array(loop.codes[first:first + len(zeros)])
    lags = [float(np.max(np.abs(codes[end - interval:end] - zeros[end - interval:end])))
            for end in (high_end, low_end)]
    assert codes[high_end - 1] == 12 and codes[low_end - 1] == 8, \
        f"codes {codes[high_end - 1]} and {codes[low_end - 1]} for zeros 12.6 and 7.6"
    assert max(lags) < 1.0, f"code off its zero by {max(lags):.2f} LSB after a hold"
    record("r1_drifting_zero", f"zero 10.3 to 12.6 to 7.6 LSB with a probe every 256 blocks: "
           f"code 12 then 8, within {max(lags):.2f} LSB of the zero at each hold's end")


# ----------------------------------------------------------------------------
# Trim under arbiter noise, REF dropout
# ----------------------------------------------------------------------------

NOISE_SEED      = 7
NOISE_RMS       = 2e-12
HOVER_DEPTH     = 0.25      # LSB past the held code, away from c'
DROPOUT_CYCLES  = 8


class BlockLog:
    """Blocks decided while the trim is settled: toward c', away from it or quiet."""

    def __init__(self):
        self.blocks = []

    def __call__(self, loop):
        core = loop.dut.trim_core
        if not (core.settled.value == 1 and core.block_end.value == 1 and core.enable.value == 1
                and core.saturated.value == 0 and core.fallback.value == 0):
            return
        if core.asks.value != 1:
            kind = "quiet"
        elif core.bracket_valid.value == 1 and core.ask_up.value == core.bracket_up.value:
            kind = "toward"
        else:
            kind = "away"
        self.blocks.append((loop.cycle, kind))

    def between(self, first, last):
        return [kind for cycle, kind in self.blocks if first <= cycle < last]


def longest_run(kinds, kind):
    longest = run = 0
    for each in kinds:
        run = run + 1 if each == kind else 0
        longest = max(longest, run)
    return longest


def code_changes(codes):
    return sum(a != b for a, b in zip(codes, codes[1:]))


@cocotb.test()
async def drifting_zero_arbiter_noise(dut):
    # The zero drifts from inside the bracket to just past the held code and
    # back, then moves two codes away within four blocks. A slower move away
    # would settle one code on and leave the rest to the probe.
    params = corner_parameters("tt", zero=10.5, arbiter_noise=NOISE_RMS)
    loop = await start(dut, params, seed=NOISE_SEED)
    await lock_and_settle(loop)
    held = loop.codes[-1]
    core = dut.trim_core
    assert held == 10 and core.bracket_valid.value == 1 and core.bracket_up.value == 1, \
        f"settled on code {held} with the bracket {'up' if core.bracket_up.value else 'down'}"

    block = 64
    hover = held - HOVER_DEPTH
    pieces = [("hold", np.full(40 * block, 10.5)),
              ("into the hover", np.linspace(10.5, hover, 20 * block)),
              ("hover", np.full(40 * block, hover)),
              ("out of the hover", np.linspace(hover, 10.5, 20 * block)),
              ("hold again", np.full(20 * block, 10.5)),
              ("move away", np.linspace(10.5, 8.5, 4 * block)),
              ("final hold", np.full(40 * block, 8.5))]
    zeros = np.concatenate([piece for _, piece in pieces])
    ends = dict(zip((name for name, _ in pieces), np.cumsum([len(piece) for _, piece in pieces])))
    lsb = params.dac_lsb / ICP
    first = loop.cycle
    log = BlockLog()
    loop.watch = log
    loop.mismatch_of = lambda loop: (8 - zeros[loop.cycle - first]) * lsb
    await loop.run(len(zeros))
    codes = np.array(loop.codes[first:first + len(zeros)])

    # inside the dead band the code never moves
    still = codes[:ends["hold again"]]
    hover_blocks = log.between(first + ends["hold"], first + ends["out of the hover"])
    away = hover_blocks.count("away")
    toward = log.between(first, first + ends["hold"]).count("toward")
    assert code_changes(list(still)) == 0, \
        f"code left {held} while the zero stayed within the dead band " \
        f"(codes {sorted(set(int(code) for code in still))})"
    assert toward >= 30, f"only {toward} blocks asked toward c' while the zero held"
    assert 1 <= away and longest_run(hover_blocks, "away") < 4, \
        f"{away} blocks asked away in the hover, {longest_run(hover_blocks, 'away')} in a row"

    # the move away resumes the trim after four blocks that ask away
    moving = codes[ends["hold again"]:]
    left = ends["hold again"] + int(np.argmax(moving != held))
    assert moving[-1] != held, "the trim did not follow the zero to 8.5"
    before = log.between(first + ends["hold again"], first + left)
    assert before[-4:] == ["away"] * 4 and longest_run(before[:-1], "away") < 4, \
        f"the trim resumed after the blocks {before[-6:]}"
    final = codes[ends["move away"] + 20 * block:]
    assert set(final) <= {8, 9} and core.settled.value == 1, \
        f"codes {sorted(set(int(code) for code in final))} for the zero at 8.5"
    record("drifting_zero_arbiter_noise",
           f"zero 10.5 with 2 ps rms on ARB: code {held} held through {toward} blocks toward "
           f"c', and through {away} of {len(hover_blocks)} blocks away on a drift to "
           f"{hover:.2f} LSB and back; resumed on the fourth away block of the move to 8.5, "
           f"settled on code {final[-1]}")


@cocotb.test()
async def ref_dropout_refok(dut):
    loop = await start(dut, corner_parameters("tt"))
    await lock_and_settle(loop)
    band = loop.bands[-1]
    await loop.run(2)
    assert await loop.state() == LOCKED

    # REF stops long enough for REFOK to fall, then returns
    locks = await loop.stop_reference(DROPOUT_CYCLES * CLK75)
    assert not loop.plant.refok, "REFOK did not fall while REF was stopped"
    assert locks[-1] == 0, f"LOCK still set with REF stopped (samples {locks})"

    states, codes = [], []
    for _ in range(3):
        await loop.run(1)
        states.append(await loop.state())
        codes.append(loop.codes[-1])
    assert states[0] == ACQUIRE, f"states {states} after REF returned"
    assert loop.locks[-1] == 0 and codes[-1] == 8, f"LOCK {loop.locks[-1]}, code {codes[-1]}"

    returned = loop.cycle
    assert await loop.run(6000, until=locked), "no relock after the dropout"
    relock = loop.cycle - returned
    assert relock >= 128, f"LOCK set again {relock} cycles after REF returned"
    assert loop.bands[-1] == band, f"band {loop.bands[-1]} after relock, {band} before"
    assert await loop.register(LOL_COUNT) == 1
    record("ref_dropout_refok", f"REF stopped for {DROPOUT_CYCLES} cycles: REFOK fell, LOCK "
           f"low, ACQUIRE on the first edge back with code 8, relocked "
           f"{relock * CLK75 * 1e6:.2f} us later on band {band}, LOL_COUNT 1")
