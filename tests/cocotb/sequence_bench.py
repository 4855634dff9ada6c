"""Automatic sequence of spreadclock_ctrl with ideal clocks and a sampler model."""

import os
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from apb import apb_read, apb_write
from mash_bench import hold_idle

ADDR_CTRL = 0x00
ADDR_GAIN = 0x06
ADDR_BAND = 0x08
ADDR_STATUS = 0x0A
ADDR_TRIM = 0x0C
T_REF_PS = 8000
T_VCO_PS = T_REF_PS / 25.536
BAND_STEP = 0.0045
TARGET_BAND = float(os.environ.get("TARGET_BAND", "13.3"))
DTC_STEP_PS = T_VCO_PS / 60.0
SAMPLER_OFFSET_PS = 10.0
TRIM_STEP_PS = 0.5


class IdealLoop:
    """clk_div from a band model until the pump is released, then in lock with clk_ref.

    The sign follows the contract's sampler: 1 when the reference edge, after
    its DTC, the trim and the sampler's offset, comes before the divider edge.
    """

    def __init__(self, dut, seed=3):
        self.dut = dut
        self.released = False
        self.reference_on = True
        self.running = True
        self.random = random.Random(seed)
        self.errors = []
        self.last_reference = 0.0
        self.locked_period = T_REF_PS
        self.falling = []

    def ratio(self, band):
        return 1 + BAND_STEP * (band - TARGET_BAND)

    async def reference(self):
        while True:
            if self.reference_on:
                self.dut.clk_ref.value = 1
                self.last_reference = cocotb.utils.get_sim_time(unit="ps")
            await Timer(T_REF_PS // 2, unit="ps")
            self.dut.clk_ref.value = 0
            await Timer(T_REF_PS // 2, unit="ps")

    async def divider(self):
        await Timer(3, unit="ns")
        dut = self.dut
        while True:
            if not self.running or int(dut.bias_pd.value):
                self.released = False
                dut.clk_div.value = 0
                await Timer(T_REF_PS, unit="ps")
                continue
            if not self.released and int(dut.cp_preset.value) == 0 and int(dut.cp_hold.value) == 0:
                self.released = True
            period = (self.locked_period if self.released
                      else round(T_REF_PS / self.ratio(int(dut.band.value))))

            # Rising edge: the sampler decides on the code in place and the edge error
            error = self.errors[-3] if len(self.errors) >= 3 else 0.0
            residual = ((int(dut.code.value) - 128) * DTC_STEP_PS
                        + (int(dut.trim.value) - 64) * TRIM_STEP_PS + SAMPLER_OFFSET_PS
                        + self.random.gauss(0, 1.0))
            dut.clk_div.value = 1
            await Timer(1600, unit="ps")
            dut.sign.value = int(residual < error * T_VCO_PS)
            await Timer(400, unit="ps")
            dut.clk_div.value = 0
            self.falling.append(cocotb.utils.get_sim_time(unit="ps"))
            await ReadOnly()
            await Timer(1, unit="ps")
            self.errors.append(int(dut.u_mash.edge_error.value.to_signed()) / 65536)
            await Timer(period - 2001, unit="ps")


async def start(dut, loop):
    hold_idle(dut)
    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    cocotb.start_soon(loop.reference())
    cocotb.start_soon(Clock(dut.pclk, 10000, unit="ps").start())
    cocotb.start_soon(loop.divider())
    await Timer(30, unit="ns")
    dut.rst_n.value = 1
    await Timer(50, unit="ns")
    await apb_write(dut, ADDR_CTRL, 0b0110)


async def wait_for(dut, name, value, limit_ns, step_ns=8):
    waited = 0
    while int(getattr(dut, name).value) != value:
        await Timer(step_ns, unit="ns")
        waited += step_ns
        assert waited <= limit_ns, f"{name} not {value} after {limit_ns} ns"
    return waited


@cocotb.test()
async def sequence_to_lock(dut):
    loop = IdealLoop(dut)
    await start(dut, loop)
    dut.en.value = 1
    times = {}
    t0 = cocotb.utils.get_sim_time(unit="ns")

    # Start timer on clk_ref, then the search with the preset on
    await wait_for(dut, "bias_pd", 0, 100)
    assert int(dut.cp_hold.value) == 1 and int(dut.cp_preset.value) == 1
    await wait_for(dut, "cp_preset", 0, 40_000)
    times["search_end"] = cocotb.utils.get_sim_time(unit="ns") - t0
    assert int(dut.cp_hold.value) == 1, "pump released with the preset"
    band = int(dut.band.value)
    nearest = min(range(32), key=lambda b: abs(loop.ratio(b) - 1))
    dut._log.info("band %d after the search, nearest %d, at %.1f us", band, nearest,
                  times["search_end"] / 1000)
    assert band == nearest
    await wait_for(dut, "cp_hold", 0, 200)
    assert int(dut.pfd_guard.value) == 0

    # Lock count, then calibration with the spread off
    await wait_for(dut, "pfd_guard", 1, 3000)
    times["lock_count"] = cocotb.utils.get_sim_time(unit="ns") - t0
    assert int(dut.out_en.value) == 0 and int(dut.lock.value) == 0
    await wait_for(dut, "out_en", 1, 40_000)
    times["out_en"] = cocotb.utils.get_sim_time(unit="ns") - t0
    assert int(dut.lock.value) == 0, "lock flag before the output"
    await wait_for(dut, "lock", 1, 200)
    times["lock"] = cocotb.utils.get_sim_time(unit="ns") - t0
    dut._log.info("times from en (us): %s", {k: round(v / 1000, 2) for k, v in times.items()})
    assert times["lock"] < 80_000

    # Calibrated values against the sampler model
    gain = int(dut.u_control.gain.value)
    trim = int(dut.trim.value)
    gain_true = T_VCO_PS / DTC_STEP_PS * 256
    trim_true = 64 - SAMPLER_OFFSET_PS / TRIM_STEP_PS
    dut._log.info("gain %.2f (model %.2f), trim %d (model %.0f), cal_fail %d",
                  gain / 256, gain_true / 256, trim, trim_true, int(dut.cal_fail.value))
    assert abs(gain / gain_true - 1) < 0.01
    assert abs(trim - trim_true) <= 2
    assert int(dut.cal_fail.value) == 0 and int(dut.lol.value) == 0 and int(dut.lor.value) == 0

    # Read back the band, gain and trim found, and the status
    await Timer(2, unit="us")
    assert await apb_read(dut, ADDR_BAND) == band
    assert await apb_read(dut, ADDR_TRIM) == int(dut.trim.value)
    read_gain = await apb_read(dut, ADDR_GAIN)
    assert abs(read_gain - int(dut.u_control.gain.value)) == 0
    status = await apb_read(dut, ADDR_STATUS)
    dut._log.info("status %#06x", status)
    assert status & 0x1F == 0b10001 and (status >> 8) & 7 == 7 and (status >> 11) & 7 == 3

    # The spread runs: the word moves by one step a cycle
    words = []
    for _ in range(4):
        await FallingEdge(dut.clk_div)
        await ReadOnly()
        words.append(int(dut.u_control.word.value))
    assert {abs(b - a) for a, b in zip(words, words[1:])} == {1049}

    # Stop the reference in lock: hold at the first falling edge after the missing edge, lor at the second
    await Timer(3, unit="ns")
    loop.reference_on = False
    missing = loop.last_reference + T_REF_PS
    await wait_for(dut, "cp_hold", 1, 40, step_ns=0.1)
    t_hold = cocotb.utils.get_sim_time(unit="ps")
    await wait_for(dut, "lor", 1, 40, step_ns=0.1)
    t_lor = cocotb.utils.get_sim_time(unit="ps")

    # The first falling edge of clk_div after the missing edge ends the first empty period
    first = min(t for t in loop.falling if t > missing)
    dut._log.info("reference stopped: cp_hold %.1f ns and lor %.1f ns after the missing edge, "
                  "whose period ends %.1f ns after it", (t_hold - missing) / 1000,
                  (t_lor - missing) / 1000, (first - missing) / 1000)
    assert first <= t_hold <= first + 100
    assert first + T_REF_PS - 100 <= t_lor <= first + T_REF_PS + 100
    assert int(dut.lock.value) == 0 and int(dut.lol.value) == 0 and int(dut.out_en.value) == 1
    frozen = (int(dut.band.value), int(dut.trim.value), int(dut.u_control.gain.value),
              int(dut.u_control.word.value))
    await Timer(2, unit="us")
    assert (int(dut.band.value), int(dut.trim.value), int(dut.u_control.gain.value),
            int(dut.u_control.word.value)) == frozen, "codes moved in holdover"

    # Return it: pump released after eight periods, relock without a second lor
    loop.reference_on = True
    await wait_for(dut, "lor", 0, 200)
    await wait_for(dut, "cp_hold", 0, 40)
    lor_seen = False
    for _ in range(400):
        await Timer(8, unit="ns")
        lor_seen |= int(dut.lor.value) == 1
        if int(dut.lock.value):
            break
    assert int(dut.lock.value) == 1 and not lor_seen and int(dut.lol.value) == 0

    # Disable: the output gate closes first, the bias powers down after it
    await Timer(3, unit="ns")
    dut.en.value = 0
    t_off = cocotb.utils.get_sim_time(unit="ns")
    await wait_for(dut, "out_en", 0, 100, step_ns=1)
    t_gate = cocotb.utils.get_sim_time(unit="ns") - t_off
    assert int(dut.bias_pd.value) == 0
    await wait_for(dut, "bias_pd", 1, 200, step_ns=1)
    t_bias = cocotb.utils.get_sim_time(unit="ns") - t_off
    dut._log.info("disable: out_en low after %d ns, bias_pd high after %d ns", t_gate, t_bias)
    assert t_bias - t_gate >= 3 * T_REF_PS / 1000

    # The values found stay readable after the disable
    await Timer(1, unit="us")
    assert int(dut.div_rst_n.value) == 0
    after = (await apb_read(dut, ADDR_BAND), await apb_read(dut, ADDR_GAIN),
             await apb_read(dut, ADDR_TRIM))
    dut._log.info("read back after the disable: band %d, gain %#x, trim %d", *after)
    assert after == (band, read_gain, trim)
