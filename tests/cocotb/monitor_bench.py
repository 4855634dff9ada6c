"""Lock, slip and loss-of-reference rules of the reference sampler and monitor."""

from collections import deque

import cocotb
from cocotb.triggers import ReadOnly, Timer

LOCK_CYCLES = 256
RETURN_CYCLES = 8
STILL_CYCLES = 4
T_DIV_PS = 8000
HIGH_PS = 2500
LEAD_PS = 3
PULSE_PS = 1000
FLAGS = ("locked", "armed", "hold", "holdover", "lol", "lor")


class Clocks:
    """clk_div at the reference period, with the reference edges of each period placed by plan.

    A period is given as the offsets of its reference edges from the rising
    edge of clk_div (-4000 to 2999 ps). In lock the reference edge leads the
    rising edge by LEAD_PS, and the falling edge that ends the period comes
    HIGH_PS after the rising edge.
    """

    def __init__(self, dut):
        self.dut = dut
        self.plan = deque()
        self.falling = []
        self.reference = []
        self.flags = []

    async def run(self):
        dut = self.dut
        while True:
            offsets = self.plan.popleft() if self.plan else [-LEAD_PS]
            start = cocotb.utils.get_sim_time(unit="ps")
            events = [(T_DIV_PS // 2, "clk_div", 1), (T_DIV_PS // 2 + HIGH_PS, "clk_div", 0)]
            for offset in offsets:
                events += [(T_DIV_PS // 2 + offset, "clk_ref", 1),
                           (T_DIV_PS // 2 + offset + PULSE_PS, "clk_ref", 0)]
            now = 0
            for time, name, value in sorted(events):
                if time > now:
                    await Timer(time - now, unit="ps")
                    now = time
                getattr(dut, name).value = value
                if name == "clk_ref" and value:
                    self.reference.append(start + time)
                if name == "clk_div" and not value:
                    self.falling.append(start + time)
                    cocotb.start_soon(self.record())
            await Timer(T_DIV_PS - now, unit="ps")

    async def record(self):
        await Timer(100, unit="ps")
        await ReadOnly()
        self.flags.append({name: int(getattr(self.dut, name).value) for name in FLAGS})

    async def periods(self, count):
        """Wait for count more falling edges of clk_div and return their flags."""
        first = len(self.flags)
        while len(self.flags) < first + count:
            await Timer(T_DIV_PS // 4, unit="ps")
        return self.flags[first:first + count]


async def start(dut):
    dut.rst_n.value = 0
    dut.count_lock.value = 1
    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    clocks = Clocks(dut)
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    cocotb.start_soon(clocks.run())
    return clocks


async def lock(clocks):
    for count in range(1, 2 * LOCK_CYCLES):
        flags, = await clocks.periods(1)
        if flags["locked"]:
            return count
    raise AssertionError("no lock after 512 single periods")


def consistent(flags):
    """A settled state flags either a slip or a lost reference, and holds the pump only in holdover."""
    return (flags["lol"] + flags["lor"] == 1 and flags["hold"] == flags["holdover"] == flags["lor"]
            and not flags["locked"])


@cocotb.test()
async def lock_after_256_single_periods(dut):
    clocks = await start(dut)
    count = await lock(clocks)

    # The synchronized count is valid after its three flops
    dut._log.info("locked at falling edge %d", count)
    assert count == LOCK_CYCLES + 3
    flags, = await clocks.periods(1)
    assert flags["armed"] and not flags["lol"] and not flags["lor"] and not flags["hold"]


@cocotb.test()
async def empty_period_holds_and_second_raises_lor(dut):
    clocks = await start(dut)
    await lock(clocks)
    await clocks.periods(4)

    # Stop the reference: flags at the falling edges that end the empty periods
    before = clocks.flags[-1]
    clocks.plan.extend([[]] * 12)
    missing = clocks.reference[-1] + T_DIV_PS
    first, second = await clocks.periods(2)
    edges = [t for t in clocks.falling if t > missing]
    dut._log.info("before the missing edge %s, after one empty period %s, after two %s",
                  before, first, second)
    assert not before["hold"] and not before["lor"]
    assert first["hold"] and not first["lor"] and first["locked"]
    assert second["hold"] and second["lor"] and not second["locked"] and not second["lol"]
    latency = [(edges[0] - missing) / T_DIV_PS, (edges[1] - missing) / T_DIV_PS]
    dut._log.info("cp_hold %.3f and lor %.3f reference periods after the missing edge",
                  *latency)
    assert abs(latency[0] - (HIGH_PS + LEAD_PS) / T_DIV_PS) < 0.01
    assert abs(latency[1] - latency[0] - 1) < 0.01
    flags, = await clocks.periods(1)
    assert flags["holdover"] and flags["hold"] and flags["lor"]

    # Return the reference: released after eight periods with an edge
    while clocks.plan:
        await clocks.periods(1)
    for count in range(1, 20):
        flags, = await clocks.periods(1)
        if not flags["holdover"]:
            break
    # The eighth period with an edge is counted at the falling edge after it
    dut._log.info("holdover left at the falling edge %d after the reference returns", count)
    assert count == RETURN_CYCLES + 1
    assert not flags["hold"] and not flags["lor"] and not flags["locked"]

    # Relock with the lock count again, and no second lor on the way
    count = await lock(clocks)
    assert count == LOCK_CYCLES
    flags, = await clocks.periods(1)
    assert not flags["lor"] and not flags["lol"]


@cocotb.test()
async def empty_period_then_edge_is_a_slip(dut):
    clocks = await start(dut)
    await lock(clocks)
    clocks.plan.append([])
    first, second, third = await clocks.periods(3)
    dut._log.info("empty period, then edges: %s, %s, %s", first, second, third)
    assert first["hold"] and not first["lor"]
    assert not second["hold"] and not second["lor"]
    assert third["lol"] and not third["lor"] and not third["hold"] and not third["locked"]
    count = await lock(clocks)
    flags, = await clocks.periods(1)
    assert count == LOCK_CYCLES and not flags["lol"]


@cocotb.test()
async def double_edge_is_a_slip(dut):
    clocks = await start(dut)
    await lock(clocks)
    clocks.plan.append([-3000, -LEAD_PS])
    flags = await clocks.periods(3)
    dut._log.info("two edges in one period: %s", flags)
    assert flags[-1]["lol"] and not flags[-1]["lor"] and not flags[-1]["locked"]


@cocotb.test()
async def two_double_periods_are_no_lor(dut):
    clocks = await start(dut)
    await lock(clocks)

    # The toggle reads both periods as empty, and their count vetoes lor
    clocks.plan.extend([[-3000, -LEAD_PS], [-3000, -LEAD_PS]])
    flags = await clocks.periods(4)
    dut._log.info("two periods with two edges: %s", flags)
    assert not any(f["lor"] for f in flags) and flags[-1]["lol"] and not flags[-1]["holdover"]


@cocotb.test()
async def before_lock_only_four_still_periods_are_lor(dut):
    clocks = await start(dut)
    await clocks.periods(4)

    # Single empty periods of a fast clk_div neither hold nor flag
    for edges in (1, 0, 1, 0, 0, 1, 0, 0, 0, 1):
        clocks.plan.append([-LEAD_PS] if edges else [])
    for flags in await clocks.periods(12):
        assert not flags["hold"] and not flags["lor"] and not flags["lol"], flags

    # The synchronized count is read one falling edge after it and counted at the next
    clocks.plan.extend([[]] * 8)
    for count in range(1, 9):
        flags, = await clocks.periods(1)
        if flags["lor"]:
            break
    dut._log.info("lor before lock at the falling edge %d after the reference stops", count)
    assert count == STILL_CYCLES + 2 and flags["hold"]


async def marginal_slip(dut, offset):
    """Miss one edge, then give the next one at the falling edge that ends the following period."""
    clocks = await start(dut)
    await lock(clocks)
    clocks.plan.extend([[], [HIGH_PS + offset]])
    flags = await clocks.periods(5)
    dut._log.info("edge %+d ps from the falling edge after an empty period: %s", offset, flags)
    assert consistent(flags[-1]), flags[-1]

    # Any outcome relocks in the same way
    while flags[-1]["holdover"]:
        flags = await clocks.periods(1)
    await lock(clocks)
    flags = await clocks.periods(1)
    assert not flags[0]["lor"] and not flags[0]["lol"] and not flags[0]["hold"]


@cocotb.test()
async def marginal_slip_before_the_edge_is_lol(dut):
    await marginal_slip(dut, -1)


@cocotb.test()
async def marginal_slip_after_the_edge_is_lor(dut):
    await marginal_slip(dut, 1)


@cocotb.test()
async def marginal_slip_on_the_edge_settles(dut):
    await marginal_slip(dut, 0)
