"""Lock, slip and loss-of-reference rules of the reference monitor."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

LOCK_CYCLES = 256


async def reset(dut):
    dut.rst_n.value = 0
    dut.enable.value = 1
    dut.count_lock.value = 1
    dut.delta.value = 1
    dut.delta_early.value = 1
    cocotb.start_soon(Clock(dut.clk, 8000, unit="ps").start())
    await Timer(20, unit="ns")
    dut.rst_n.value = 1


async def period(dut, delta, early=None):
    """Give one clk_div period with delta reference edges, and return the flags after it.

    The first flop sees each period one edge before the second; the monitor
    reads the second flop before lock and the first one once armed.
    """
    await RisingEdge(dut.clk)
    dut.delta.value = delta
    dut.delta_early.value = delta if early is None else early
    await FallingEdge(dut.clk)
    await ReadOnly()
    flags = {name: int(getattr(dut, name).value)
             for name in ("locked", "armed", "hold", "holdover", "lol", "lor")}
    return flags


async def lock(dut):
    for count in range(1, 2 * LOCK_CYCLES):
        flags = await period(dut, 1)
        if flags["locked"]:
            return count
    raise AssertionError("no lock after 512 single periods")


@cocotb.test()
async def lock_after_256_single_periods(dut):
    await reset(dut)
    await period(dut, 1)
    await period(dut, 2)
    count = await lock(dut)
    dut._log.info("locked after %d single periods", count)
    assert count == LOCK_CYCLES
    flags = await period(dut, 1)
    assert flags["armed"] and not flags["lol"] and not flags["lor"]


@cocotb.test()
async def empty_period_holds_and_second_raises_lor(dut):
    await reset(dut)
    await lock(dut)
    flags = await period(dut, 0)
    dut._log.info("after one empty period: %s", flags)
    assert flags["hold"] and not flags["lor"] and flags["locked"]
    flags = await period(dut, 0)
    dut._log.info("after two empty periods: %s", flags)
    assert flags["hold"] and flags["lor"] and flags["holdover"] and not flags["locked"]
    assert not flags["lol"]

    # Return the reference: released after eight periods with an edge
    for count in range(1, 20):
        flags = await period(dut, 1)
        if not flags["holdover"]:
            break
    dut._log.info("holdover left after %d periods with an edge", count)
    assert count == 8
    assert not flags["hold"] and not flags["lor"] and not flags["locked"]

    # Relock with the lock count again, and no second lor on the way
    count = await lock(dut)
    assert count == LOCK_CYCLES
    flags = await period(dut, 1)
    assert not flags["lor"] and not flags["lol"]


@cocotb.test()
async def empty_period_then_edge_is_a_slip(dut):
    await reset(dut)
    await lock(dut)
    flags = await period(dut, 0)
    assert flags["hold"]
    flags = await period(dut, 1)
    dut._log.info("empty period then an edge: %s", flags)
    assert flags["lol"] and not flags["lor"] and not flags["hold"] and not flags["locked"]
    count = await lock(dut)
    flags = await period(dut, 1)
    assert count == LOCK_CYCLES and not flags["lol"]


@cocotb.test()
async def double_edge_is_a_slip(dut):
    await reset(dut)
    await lock(dut)
    flags = await period(dut, 2)
    assert flags["lol"] and not flags["lor"] and not flags["locked"]


@cocotb.test()
async def before_lock_only_four_still_periods_are_lor(dut):
    await reset(dut)

    # Single empty periods of a fast clk_div neither hold nor flag
    for delta in (1, 0, 1, 0, 0, 1, 0, 0, 0, 1):
        flags = await period(dut, delta)
        assert not flags["hold"] and not flags["lor"] and not flags["lol"], flags
    for count in range(1, 8):
        flags = await period(dut, 0)
        if flags["lor"]:
            break
    dut._log.info("lor before lock after %d still periods", count)
    assert count == 4 and flags["hold"]


@cocotb.test()
async def first_flop_only_once_armed(dut):
    await reset(dut)

    # Before lock the first flop's count is ignored
    for _ in range(6):
        flags = await period(dut, 1, early=0)
        assert not flags["hold"] and not flags["lor"], flags
    await lock(dut)

    # Once armed the second flop's count is ignored
    flags = await period(dut, 0, early=1)
    assert not flags["hold"] and flags["locked"], flags
    flags = await period(dut, 1, early=0)
    assert flags["hold"], flags
    flags = await period(dut, 1, early=0)
    assert flags["lor"], flags
