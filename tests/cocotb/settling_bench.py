"""Stop detector of the settling run"""

import json
import os

import cocotb
from cocotb.triggers import Timer

T_REF_FS = 8_000_000
EDGE_FS = 2_000_000


async def cycle(dut, error_ps):
    """Give one reference edge and one divider edge error_ps after it (None: no divider edge)."""
    first, second = (dut.ref_pfd, dut.div_pfd)
    if error_ps is not None and error_ps < 0:
        first, second = second, first
    await Timer(EDGE_FS, unit="fs")
    first.value = 1
    if error_ps is None:
        await Timer(T_REF_FS - EDGE_FS, unit="fs")
        first.value = 0
        return
    gap = round(abs(error_ps) * 1000)
    if gap:
        await Timer(gap, unit="fs")
    second.value = 1
    await Timer(T_REF_FS - EDGE_FS - gap, unit="fs")
    first.value = 0
    second.value = 0


@cocotb.test()
async def stops_on_the_first_window_that_holds(dut):
    for name in ("vco", "clk_div", "clk_ref", "rst_n", "en", "sign", "ref_pfd", "div_pfd"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")

    # Each case starts from an empty window and must stop where the bench's rule first holds
    for case in json.loads(os.environ["SETTLING_CASES"]):
        dut.cycles.value = 0
        dut.settled.value = 0
        await Timer(1, unit="ns")
        stopped = None
        for count, error in enumerate(case["errors"], start=1):
            await cycle(dut, error)
            if dut.settled.value == 1:
                stopped = count
                break
        assert stopped == case["stop"], f"{case['label']}: stopped at {stopped}, not {case['stop']}"
        dut._log.info("%s: stopped at %s as expected", case["label"], stopped)
