"""Step, depth, period and ramp-in of the spread triangle."""

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

STEP = 1049
TOP = 0x99999A
PERIOD = 4096


async def start(dut):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.advance.value = 1
    dut.top.value = TOP
    cocotb.start_soon(Clock(dut.clk, 8000, unit="ps").start())
    await Timer(20, unit="ns")
    dut.rst_n.value = 1


async def record(dut, cycles):
    words, ramped = [], []
    for _ in range(cycles):
        await FallingEdge(dut.clk)
        await ReadOnly()
        words.append(int(dut.word.value))
        ramped.append(int(dut.ramped.value))
    return np.array(words), np.array(ramped)


@cocotb.test()
async def triangle_from_the_centre(dut):
    await start(dut)
    words, _ = await record(dut, 4)
    centre = TOP - 1024 * STEP
    assert np.all(words == centre), f"word {words[0]:#x} while off, expected the centre {centre:#x}"

    # Switch the spread on and record two periods
    await RisingEdge(dut.clk)
    dut.enable.value = 1
    words, ramped = await record(dut, 2 * PERIOD + 1)
    steps = np.diff(np.concatenate(([centre], words)))
    dut._log.info("word %.6f to %.6f, steps %s", 25 + words.min() / 2**24,
                  25 + words.max() / 2**24, sorted(set(steps)))
    assert set(steps) == {-STEP, STEP}
    assert words.max() == TOP and words.min() == TOP - 2048 * STEP

    # Ramp-in: 1024 steps down from the centre, then the turning point
    assert np.all(steps[:1024] == -STEP) and steps[1024] == STEP
    first = int(np.flatnonzero(ramped)[0])
    dut._log.info("ramped after %d cycles", first + 1)
    assert first + 1 == 1024
    assert np.all(ramped[first:] == 1)

    # Period: the bottoms are 4096 cycles apart
    bottoms = np.flatnonzero(words == words.min())
    assert np.all(np.diff(bottoms) == PERIOD), bottoms

    # Depth of 0.128 of the word within one step
    depth = 2048 * STEP / 2**24
    assert abs(depth - 0.128) < STEP / 2**24


@cocotb.test()
async def frozen_while_not_advancing(dut):
    await start(dut)
    await RisingEdge(dut.clk)
    dut.enable.value = 1
    words, _ = await record(dut, 100)
    await RisingEdge(dut.clk)
    dut.advance.value = 0
    held, _ = await record(dut, 50)
    assert np.all(held[1:] == held[0])
    await RisingEdge(dut.clk)
    dut.advance.value = 1
    moving, _ = await record(dut, 5)
    assert moving[-1] == held[0] - 5 * STEP
