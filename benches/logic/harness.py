"""Drivers and records of the logic bench around the phase model"""

import json
import os
import traceback
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, Lock, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from spreadclock.phase_model import PhaseLoop, typical_parameters

import apb
import schedule

PCLK_PERIOD_PS = 10000
SIGN_DELAY = 1.6e-9
IRREGULAR_TIME = 1e-6
CENTRE_WORD = 25.536
TOP_WORD = 25.6

# Register map of spreadclock_apb_regs (byte addresses, bits)
ADDR_CTRL = 0x00
ADDR_FRAC_LO = 0x02
ADDR_FRAC_HI = 0x04
ADDR_GAIN = 0x06
ADDR_BAND = 0x08
ADDR_STATUS = 0x0A
ADDR_TRIM = 0x0C
CONTROL_DTC = 0x2
CONTROL_SPREAD = 0x4
CONTROL_RUN = CONTROL_DTC | CONTROL_SPREAD
STATUS_LOCK = 0x01
STATUS_LOL = 0x02
STATUS_LOR = 0x04
STATUS_CAL_FAIL = 0x08
STATUS_RUNNING = 0x10
STATUS_MISSING = 0x20
STAGE_SHIFT = 8
STAGE_MASK = 0x7
STAGE_CALIBRATE = 4
STAGE_RUN = 7
STATE_SHIFT = 11
STATE_MASK = 0x7

# Sequencing constants of the logic
LOCK_COUNT = 256
REFINE_WINDOW = 1024
GEAR_CYCLES = (512, 512, 768)
GEAR_STEPS = (64, 8, 1)
STATUS_INTERVAL = 0.5e-6

RUNNING = []
CONTROL_NAMES = ("ratio", "code", "band", "trim", "cp_hold", "cp_preset", "pfd_guard")
WATCHED = ("bias_pd", "cp_hold", "cp_preset", "pfd_guard", "out_en", "lock", "lol", "lor", "cal_fail", "en")


def band_table_for(parameters, factor, target, band=16):
    """Scale the band table so that `band` runs at factor * target at the preset voltage."""
    frequencies = preset_frequencies(parameters)
    scale = factor * target / frequencies[band]
    return replace(parameters, band_frequency=np.asarray(parameters.band_frequency) * scale,
                   kvco=np.asarray(parameters.kvco) * scale)


def band_table_between(parameters, fraction, target, band=16):
    """Scale the band table so that the target lies `fraction` of a band step above `band`."""
    frequencies = preset_frequencies(parameters)
    step = frequencies[band + 1] - frequencies[band]
    scale = target / (frequencies[band] + fraction * step)
    return replace(parameters, band_frequency=np.asarray(parameters.band_frequency) * scale,
                   kvco=np.asarray(parameters.kvco) * scale)


def preset_frequencies(parameters):
    """VCO frequency of each band with vtune at the preset voltage."""
    return (np.asarray(parameters.band_frequency, dtype=float)
            + np.asarray(parameters.kvco, dtype=float)
            * (parameters.preset_voltage - parameters.vtune_reference))


def ideal_gain(parameters, vco_frequency):
    """Gain register (codes per VCO period times 256) that cancels E[n] through the pair."""
    codes = np.arange(256)
    differential = (np.asarray(parameters.dtc_table, dtype=float)
                    - np.asarray(parameters.divider_table(), dtype=float))
    slope = np.polyfit(codes, differential, 1)[0]
    return 256.0 / (vco_frequency * slope)


@dataclass
class Case:
    """Checks of one case, each a pass or a miss with its figures."""

    name: str
    checks: list = field(default_factory=list)
    notes: list = field(default_factory=list)

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"name": name, "passed": passed, "detail": detail})
        cocotb.log.info(f"{self.name}: {name} {'pass' if passed else 'MISS'} {detail}")
        return passed

    def note(self, text):
        self.notes.append(text)
        cocotb.log.info(f"{self.name}: {text}")


def results_path():
    return Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))


def record_case(case):
    """Append a finished case to the results file."""
    path = results_path()
    results = json.loads(path.read_text()) if path.exists() else {"cases": []}
    results["cases"].append({"name": case.name, "checks": case.checks, "notes": case.notes})
    path.write_text(json.dumps(results, indent=1))


async def run_case(name, body):
    """Run one case; an exception becomes a failed check, never a stopped bench."""
    case = Case(name)
    try:
        await body(case)
    except Exception as error:  # noqa: BLE001
        case.check("ran to its end", False, f"{type(error).__name__}: {error}")
        cocotb.log.error(traceback.format_exc())
    for bench in list(RUNNING):
        bench.cancel()
    record_case(case)
    return case


class LoopBench:
    """spreadclock_ctrl closed around PhaseLoop, in case time (seconds from the case's origin)."""

    def __init__(self, dut, parameters=None, first_edge=100e-9, end=200e-6, interruptions=(),
                 dropped=(), reference_period=schedule.REFERENCE_PERIOD, seed=1, start_phase=0.0,
                 sign_override=None, runt_widths=(0.3e-9, 6e-9)):
        self.dut = dut
        self.parameters = parameters or typical_parameters()
        self.period = reference_period
        self.first_edge = first_edge
        self.end = end
        self.interruptions = tuple(interruptions)
        self.edges = schedule.reference_edges(first_edge, end, reference_period, interruptions, dropped)
        self.loop = PhaseLoop(self.parameters, self.edges)
        self.rng = np.random.default_rng(seed)
        self.start_phase = start_phase
        self.sign_override = sign_override
        self.runt_widths = runt_widths
        self.origin_ps = get_sim_time("ps")
        self.trace = {key: [] for key in (
            "fall", "rise", "ratio", "code", "band", "trim", "cp_hold", "cp_preset", "pfd_guard",
            "sign", "vtune", "error", "frequency")}
        self.events = {name: [] for name in WATCHED}
        self.vco_starts = []
        self.divider_edges = []
        self.status = []
        self.errors = []
        self.bus = Lock()
        self.tasks = []

    # Time
    def now(self):
        return (get_sim_time("ps") - self.origin_ps) * 1e-12

    async def wait_until(self, moment):
        """Wait until case time `moment` (s); return at once if it has passed."""
        target = self.origin_ps + round(moment * 1e12)
        delta = target - get_sim_time("ps")
        if delta > 0:
            await Timer(delta, unit="ps")

    async def wait_for(self, duration):
        await self.wait_until(self.now() + duration)

    # Start
    async def start(self):
        """Reset the logic, start every clock and watcher, and release the reset."""
        dut = self.dut
        dut.rst_n.value = 0
        dut.en.value = 0
        dut.sign.value = 0
        dut.clk_div.value = 0
        dut.clk_ref.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        await Timer(1, unit="ns")
        self.origin_ps = get_sim_time("ps")

        self.tasks.append(cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_PS, unit="ps", impl="gpi").start()))
        self.tasks.append(cocotb.start_soon(self.guarded(self.drive_reference())))
        self.tasks.append(cocotb.start_soon(self.guarded(self.drive_divider())))
        for name in WATCHED:
            self.tasks.append(cocotb.start_soon(self.guarded(self.watch(name))))

        RUNNING.append(self)
        await self.wait_until(50e-9)
        dut.rst_n.value = 1
        await self.wait_until(80e-9)
        self.tasks.append(cocotb.start_soon(self.guarded(self.poll_status())))

    async def guarded(self, driver):
        """Run a driver, keeping its error for the case instead of failing the cocotb test."""
        try:
            await driver
        except Exception as error:  # noqa: BLE001
            self.errors.append(f"{type(error).__name__}: {error}")
            cocotb.log.error(traceback.format_exc())

    def cancel(self):
        for task in self.tasks:
            task.cancel()
        self.tasks = []
        if self in RUNNING:
            RUNNING.remove(self)

    def stop(self):
        """Stop every driver; raise the first driver error so that the case records it."""
        self.cancel()
        if self.errors:
            raise RuntimeError(f"a bench driver stopped: {self.errors[0]}")

    # Reference clock from the schedule
    async def drive_reference(self):
        for moment, level in schedule.clock_transitions(self.edges, self.period, self.interruptions):
            await self.wait_until(moment)
            self.dut.clk_ref.value = level

    # Divider clock from the model
    async def drive_divider(self):
        dut = self.dut
        while True:
            if int(dut.bias_pd.value) != 0:
                await dut.bias_pd.value_change
                continue
            if not await self.irregular_edges():
                continue
            await self.run_vco()

    async def irregular_edges(self):
        """Toggle clk_div with seeded random widths for 1 us; False if bias_pd rose meanwhile."""
        dut = self.dut
        finish = self.now() + IRREGULAR_TIME
        low, high = self.runt_widths
        level = 0
        while self.now() < finish:
            await self.wait_for(float(self.rng.uniform(low, high)))
            if int(dut.bias_pd.value) != 0:
                dut.clk_div.value = 0
                return False
            level ^= 1
            dut.clk_div.value = level
            self.divider_edges.append(self.now())
        dut.clk_div.value = 0
        return True

    async def run_vco(self):
        """Start the model's VCO at the case's phase of the reference grid and follow it."""
        dut = self.dut
        parameters = self.parameters
        start = schedule.return_at_phase(self.first_edge, self.now() + 1e-9, self.start_phase, self.period)
        await self.wait_until(start)
        _, code, band, trim, cp_hold, cp_preset, pfd_guard = self.controls()
        rise, fall, sign = self.loop.start(start, band, parameters.preset_voltage, code, trim,
                                           cp_hold, cp_preset, pfd_guard)
        self.vco_starts.append(start)
        self.divider_edges.append(rise)
        if not await self.edge_pair(rise, sign):
            return
        await self.wait_until(fall)

        # Call the model at each falling edge with the logic's outputs after it
        trace = self.trace
        while True:
            dut.clk_div.value = 0
            await ReadOnly()
            fall = self.now()
            if int(dut.bias_pd.value) != 0:
                return
            controls = self.controls()
            frequency = self.loop.frequency
            rise, next_fall, sign = self.loop.divider_cycle(*controls)
            if self.sign_override is not None:
                sign = self.sign_override
            trace["fall"].append(fall)
            trace["rise"].append(rise)
            for key, value in zip(CONTROL_NAMES, controls):
                trace[key].append(value)
            trace["sign"].append(int(sign))
            trace["vtune"].append(self.loop.vtune)
            trace["error"].append(self.loop.last_error)
            trace["frequency"].append(frequency)
            if not await self.edge_pair(rise, sign):
                return
            await self.wait_until(next_fall)

    def controls(self):
        """The logic's outputs in the order of PhaseLoop.divider_cycle."""
        dut = self.dut
        return (16 + int(dut.p.value), int(dut.code.value), int(dut.band.value), int(dut.trim.value),
                int(dut.cp_hold.value), int(dut.cp_preset.value), int(dut.pfd_guard.value))

    async def edge_pair(self, rise, sign):
        """Raise clk_div at `rise` and present the sampler's decision 1.6 ns later."""
        dut = self.dut
        await self.wait_until(rise)
        if int(dut.bias_pd.value) != 0:
            return False
        dut.clk_div.value = 1
        await self.wait_until(rise + SIGN_DELAY)
        dut.sign.value = int(sign if self.sign_override is None else self.sign_override)
        return True

    async def watch(self, name):
        """Record every change of an output with its case time."""
        signal = getattr(self.dut, name)
        history = self.events[name]
        history.append((self.now(), int(signal.value)))
        while True:
            await signal.value_change
            await ReadOnly()
            value = int(signal.value)
            if value != history[-1][1]:
                history.append((self.now(), value))

    # Queries on the records
    def rises(self, name):
        history = self.events[name]
        return [moment for (moment, value), (_, before) in zip(history[1:], history) if value and not before]

    def falls(self, name):
        history = self.events[name]
        return [moment for (moment, value), (_, before) in zip(history[1:], history) if before and not value]

    def level_at(self, name, moment):
        """Level of an output at case time `moment` from its record."""
        level = None
        for time, value in self.events[name]:
            if time > moment:
                break
            level = value
        return level

    def first_divider_edge(self):
        """Case time of the first clk_div edge, irregular ones included."""
        return self.divider_edges[0] if self.divider_edges else float("inf")

    def level(self, name):
        return int(getattr(self.dut, name).value)

    async def wait_for_level(self, name, level, limit):
        """Wait until an output reaches `level`, at most until case time `limit`; return the time or None."""
        signal = getattr(self.dut, name)
        while int(signal.value) != level:
            remaining = limit - self.now()
            if remaining <= 0:
                return None
            timeout = Timer(max(round(remaining * 1e12), 1), unit="ps")
            await First(signal.value_change, timeout)
            await ReadOnly()
            await Timer(1, unit="ps")
        return self.now()

    def cycle_index(self, moment):
        """Index of the first divider cycle whose falling edge is at or after `moment`."""
        return int(np.searchsorted(np.asarray(self.trace["fall"]), moment))

    # Register port
    async def poll_status(self):
        """Read the status register at a fixed interval and record each reading."""
        while True:
            self.status.append((self.now(), await self.apb_read(ADDR_STATUS)))
            await self.wait_for(STATUS_INTERVAL)

    def stage_times(self, stage):
        """Case times of the first and last status readings that show `stage`."""
        seen = [moment for moment, value in self.status
                if (value >> STAGE_SHIFT) & STAGE_MASK == stage]
        return (seen[0], seen[-1]) if seen else (None, None)

    def calibration_window(self):
        """Case times that lie inside the calibration stage, by the status readings."""
        first, last = self.stage_times(STAGE_CALIBRATE)
        if first is None:
            raise ValueError("the status never showed the calibration stage")
        return first, last

    async def apb_write(self, address, data):
        async with self.bus:
            await apb.transfer(self.dut, address, data)

    async def apb_read(self, address):
        async with self.bus:
            return await apb.transfer(self.dut, address)

    async def enable(self, control=None):
        """Program the control register if given, then raise en."""
        if control is not None:
            await self.apb_write(ADDR_CTRL, control)
        self.dut.en.value = 1
        return self.now()

    # Derived figures
    def target_frequency(self):
        return CENTRE_WORD / self.period

    def word_means(self, first, last, length=256):
        """Mean division ratio over windows of `length` divider cycles between two case times."""
        start, stop = self.cycle_index(first), self.cycle_index(last)
        return schedule.window_means(self.trace["ratio"][start:stop], length)

