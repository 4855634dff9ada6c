"""Reference count of the band search windows with clk_div slower and faster than clk_ref."""

import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from apb import apb_write
from mash_bench import hold_idle, start_reference

ADDR_CTRL = 0x00
COUNT = 2
REFINE_CHOSEN = 5


@cocotb.test()
async def window_counts(dut):
    """The VCO at a ratio of the target: each window reads length / ratio edges within one."""
    ratio = float(os.environ["VCO_RATIO"])
    hold_idle(dut)
    await start_reference(dut)
    await apb_write(dut, ADDR_CTRL, 0b0110)

    # An irrational-looking period walks the phase over every offset
    period_ps = 2 * round(4000 / ratio)
    cocotb.start_soon(Clock(dut.clk_div, period_ps, unit="ps").start())
    dut.en.value = 1
    search = dut.u_control.u_search
    windows = []
    counting, length = False, 256
    while len(windows) < 7:
        await FallingEdge(dut.clk_div)
        await ReadOnly()

        # The count stands for one edge after its window ends
        state = int(search.state.value)
        if counting and state != COUNT:
            windows.append((length, int(search.count.value)))
        counting = state == COUNT
        length = 1024 if int(search.step.value) >= REFINE_CHOSEN else 256
        if int(search.done.value):
            break
    expected = [(length, length * period_ps / 8000) for length, _ in windows]
    for (length, count), (_, exact) in zip(windows, expected):
        dut._log.info("VCO at %.3f: window of %d reads %d, exact %.2f", ratio, length, count, exact)
        assert abs(count - exact) < 1, f"count {count} against {exact:.2f}"
    assert len(windows) >= 6
