"""Direction, freeze and failure flag of the offset loop and the gain LMS."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

GAIN = 0x3458
GAIN_MIN = 0x1000
GAIN_MAX = 0x7F00
HALF = 1 << 15


async def start(dut, gain=GAIN, trim=64, clock=True):
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    dut.load.value = 0
    dut.run.value = 0
    dut.sign.value = 0
    dut.edge_error.value = 0
    dut.gain_preset.value = gain
    dut.trim_preset.value = trim
    dut.cubic_preset.value = 0
    dut.cubic_enable.value = 0
    if clock:
        cocotb.start_soon(Clock(dut.clk, 8000, unit="ps").start())
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 1
    await RisingEdge(dut.clk)
    dut.load.value = 0


async def drive(dut, cycles, sign_of, error_of):
    """Run cycles with sign and edge error given per cycle, return gain and trim after each."""
    gains, trims, fails = [], [], []
    for cycle in range(cycles):
        await RisingEdge(dut.clk)
        dut.sign.value = sign_of(cycle)
        dut.edge_error.value = error_of(cycle)
        await FallingEdge(dut.clk)
        await ReadOnly()
        gains.append(int(dut.gain.value))
        trims.append(int(dut.trim.value))
        fails.append(int(dut.fail.value))
    return gains, trims, fails


def alternating(cycle):
    return HALF if cycle % 2 else -HALF


@cocotb.test()
async def gain_steps_up_when_the_sign_agrees_with_e(dut):
    await start(dut)
    dut.run.value = 1

    # The sign follows E, as when the gain is too small
    gains, trims, _ = await drive(dut, 64, lambda c: int(c % 2 == 1), alternating)
    dut._log.info("sign with E: gain %#x to %#x, trim %d to %d", GAIN, gains[-1], trims[0], trims[-1])
    assert gains[-1] > GAIN + 32 * 64 - 1000 and gains[-1] <= GAIN + 64 * 64
    assert abs(trims[-1] - 64) <= 1

    # The sign against E, as when the gain is too large
    start_gain = gains[-1]
    gains, _, _ = await drive(dut, 64, lambda c: int(c % 2 == 0), alternating)
    dut._log.info("sign against E: gain %#x to %#x", start_gain, gains[-1])
    assert gains[-1] < start_gain - 32 * 64 + 1000

    # E of zero moves nothing once the last E has left the pipeline
    still, _, _ = await drive(dut, 16, lambda c: 1, lambda c: 0)
    assert set(still[3:]) == {still[3]}


@cocotb.test()
async def trim_follows_the_mean_sign_and_fails_at_both_ends(dut):
    await start(dut)
    dut.run.value = 1

    # Sign 1: the trim steps up to its top and cal_fail rises there
    _, trims, fails = await drive(dut, 700, lambda c: 1, lambda c: 0)
    top = trims.index(127)
    dut._log.info("trim up: reached 127 after %d cycles, cal_fail %d", top + 1, fails[-1])
    assert all(b >= a for a, b in zip(trims, trims[1:]))
    assert fails[top] == 1 and fails[top - 1] == 0 and trims[top - 1] == 126

    # From the preset again, sign 0: down to 0 with cal_fail
    await start(dut, trim=64, clock=False)
    dut.run.value = 1
    _, trims, fails = await drive(dut, 700, lambda c: 0, lambda c: 0)
    bottom = trims.index(0)
    dut._log.info("trim down: reached 0 after %d cycles", bottom + 1)
    assert all(b <= a for a, b in zip(trims, trims[1:]))
    assert fails[bottom] == 1 and fails[bottom - 1] == 0


@cocotb.test()
async def gain_fails_at_both_ends(dut):
    await start(dut, gain=GAIN_MAX - 200)
    dut.run.value = 1
    gains, _, fails = await drive(dut, 40, lambda c: int(c % 2 == 1), alternating)
    assert max(gains) == GAIN_MAX and fails[-1] == 1
    assert fails[gains.index(GAIN_MAX) - 1] == 0

    await start(dut, gain=GAIN_MIN + 200, clock=False)
    dut.run.value = 1
    gains, _, fails = await drive(dut, 40, lambda c: int(c % 2 == 0), alternating)
    assert min(gains) == GAIN_MIN and fails[-1] == 1


@cocotb.test()
async def frozen_while_not_running(dut):
    await start(dut)
    dut.run.value = 1
    gains, trims, _ = await drive(dut, 100, lambda c: int(c % 2 == 1), alternating)

    # The hold of the pump stops both loops, whatever the sign does
    await RisingEdge(dut.clk)
    dut.run.value = 0
    held_gains, held_trims, _ = await drive(dut, 500, lambda c: 1, alternating)
    dut._log.info("held at gain %#x, trim %d", held_gains[0], held_trims[0])
    assert set(held_gains) == {gains[-1]} and set(held_trims) == {trims[-1]}
    gear = int(dut.gear.value)

    # Resume from the frozen values in the same gear
    await RisingEdge(dut.clk)
    dut.run.value = 1
    resumed, _, _ = await drive(dut, 8, lambda c: int(c % 2 == 1), alternating)
    assert int(dut.gear.value) == gear
    assert abs(resumed[-1] - gains[-1]) <= 8 * 64


@cocotb.test()
async def gears_shrink_the_step(dut):
    await start(dut)
    dut.run.value = 1
    steps = {}
    for cycle in range(1800):
        await RisingEdge(dut.clk)
        before = int(dut.gain.value)
        gear = int(dut.gear.value)
        dut.sign.value = 1
        dut.edge_error.value = alternating(cycle)
        await FallingEdge(dut.clk)
        await ReadOnly()
        step = abs(int(dut.gain.value) - before)
        if int(dut.gear.value) == gear and step:
            steps.setdefault(gear, set()).add(step)
    dut._log.info("gain steps by gear: %s, done %d", steps, int(dut.done.value))
    assert steps == {0: {64}, 1: {8}, 2: {1}}
    assert int(dut.done.value) == 1


@cocotb.test()
async def cubic_steps_with_its_own_shape(dut):
    """The cubic coefficient follows sign against E (E^2 - 3/8), and stays put when disabled."""
    await start(dut)
    dut.run.value = 1

    # Large errors: the shape has the sign of E, so a sign with E raises h
    big = int(0.9 * 65536)
    _, _, _ = await drive(dut, 40, lambda c: int(c % 2 == 1), lambda c: big if c % 2 else -big)
    assert int(dut.cubic.value) == 0, "cubic moved while disabled"
    await RisingEdge(dut.clk)
    dut.cubic_enable.value = 1
    await drive(dut, 40, lambda c: int(c % 2 == 1), lambda c: big if c % 2 else -big)
    raised = int(dut.cubic.value.to_signed())
    dut._log.info("cubic after a sign with E at |E| = 0.9: %d", raised)
    assert raised > 0

    # Small errors: the shape has the opposite sign, so the same sign lowers h
    small = int(0.3 * 65536)
    await drive(dut, 80, lambda c: int(c % 2 == 1), lambda c: small if c % 2 else -small)
    lowered = int(dut.cubic.value.to_signed())
    dut._log.info("cubic after a sign with E at |E| = 0.3: %d", lowered)
    assert lowered < raised
