"""Decisions of the band search against scripted counts and a band model."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

SEARCH_WINDOW = 256
REFINE_WINDOW = 1024
COUNT = 2
REFINE_CHOSEN = 5


async def start(dut):
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.delta.value = 1
    cocotb.start_soon(Clock(dut.clk, 8000, unit="ps").start())
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    dut.enable.value = 1


async def run_search(dut, delta_of, limit=8000):
    """Drive delta from delta_of(band, window index, cycle in window) until done.

    Returns the band of every window and the count that the logic summed in it.
    """
    windows = []
    for _ in range(limit):
        await RisingEdge(dut.clk)
        state, cycles, step = int(dut.state.value), int(dut.cycles.value), int(dut.step.value)
        band = int(dut.band.value)
        if state == COUNT:
            length = REFINE_WINDOW if step >= REFINE_CHOSEN else SEARCH_WINDOW
            dut.delta.value = delta_of(band, len(windows), cycles, length)
            if cycles == length - 1:
                await ReadOnly()
                windows.append((band, int(dut.count_next.value), length))
        else:
            dut.delta.value = 1
        await FallingEdge(dut.clk)
        await ReadOnly()
        if int(dut.done.value):
            return windows, int(dut.band.value)
    raise AssertionError("search did not finish")


def sar_path(windows):
    """Replay the SAR and refinement on the recorded counts, apart from the RTL."""
    result, bands = 0, []
    for bit, (band, count, length) in zip(range(4, -1, -1), windows):
        bands.append(result | (1 << bit))
        if count >= length:
            result |= 1 << bit
    bands.append(result)
    chosen_count = windows[5][1]
    fast = chosen_count <= REFINE_WINDOW
    neighbour = result - 1 if fast else result + 1
    if not 0 <= neighbour <= 31:
        return bands, result
    bands.append(neighbour)
    distance = abs(windows[6][1] - REFINE_WINDOW)
    final = neighbour if distance < abs(chosen_count - REFINE_WINDOW) else result
    return bands, final


def scripted(counts):
    """Give each window the count listed for it."""
    def delta_of(band, window, cycle, length):
        extra = counts[window] - length
        if extra < 0 and cycle < -extra:
            return 0
        if extra > 0 and cycle < extra:
            return 2
        return 1
    return delta_of


@cocotb.test()
async def decisions_follow_scripted_counts(dut):
    cases = [
        ([262, 252, 255, 256, 257, 1028, 1018], [16, 24, 20, 18, 19, 19, 20], 19),
        ([262, 252, 255, 256, 257, 1028, 1022], [16, 24, 20, 18, 19, 19, 20], 20),
        ([262, 252, 255, 256, 257, 1028, 1020], [16, 24, 20, 18, 19, 19, 20], 19),
        ([262, 252, 255, 256, 257, 1018, 1021], [16, 24, 20, 18, 19, 19, 18], 18),
        ([257, 257, 257, 257, 257, 1030], [16, 24, 28, 30, 31, 31], 31),
        ([256, 256, 256, 256, 256, 1024, 1024], [16, 24, 28, 30, 31, 31, 30], 31),
        ([200, 200, 200, 200, 200, 1000], [16, 8, 4, 2, 1, 0], 0),
    ]
    await start(dut)
    for counts, bands, final in cases:
        await RisingEdge(dut.clk)
        dut.enable.value = 0
        await RisingEdge(dut.clk)
        dut.enable.value = 1
        windows, band = await run_search(dut, scripted(counts))
        dut._log.info("counts %s: bands %s, final %d", [w[1] for w in windows],
                      [w[0] for w in windows], band)
        assert [w[1] for w in windows] == counts
        assert [w[0] for w in windows] == bands
        assert band == final


@cocotb.test()
async def band_model_ends_nearest(dut):
    """Bands 0.45 % apart, band 0 slowest, the target at fractions of a step."""
    await start(dut)
    step = 0.0045
    for target in (10.1, 10.5, 10.9, 3.2, 27.8, -0.7, 31.6):
        def ratio(band):
            return 1 + step * (band - target)

        phase = [0.0]

        def delta_of(band, window, cycle, length):
            # Reference edges in one clk_div period: the VCO at ratio r of the target
            before = int(phase[0])
            phase[0] += 1 / ratio(band)
            return int(phase[0]) - before

        await RisingEdge(dut.clk)
        dut.enable.value = 0
        await RisingEdge(dut.clk)
        dut.enable.value = 1
        windows, band = await run_search(dut, delta_of)
        bands, final = sar_path(windows)
        nearest = min(range(32), key=lambda b: abs(ratio(b) - 1))
        dut._log.info("target %.1f: windows %s, final %d, nearest %d", target,
                      [(w[0], w[1]) for w in windows], band, nearest)
        assert [w[0] for w in windows] == bands
        assert band == final
        if abs(target - round(target)) != 0.5:
            assert band == nearest
        else:
            assert band in (int(target), int(target) + 1)
