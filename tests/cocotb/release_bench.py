"""Release of the divider domain after start-up."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from mash_bench import hold_idle, start_reference

# Two synchroniser stages, then sixteen counted edges, then the registered release
RELEASE_EDGES = 16
SYNC_EDGES = 2
EXPECTED_EDGES = SYNC_EDGES + RELEASE_EDGES + 1


@cocotb.test()
async def divider_domain_waits_for_sixteen_edges(dut):
    """Count clk_div falling edges from the sequencer's run to the domain's release."""
    hold_idle(dut)
    dut.clk_div.value = 0
    await start_reference(dut)

    # Enable with no divider clock, as while the bias is down
    dut.en.value = 1
    for _ in range(200):
        await RisingEdge(dut.clk_ref)
        if int(dut.bias_pd.value) == 0:
            break
    else:
        raise AssertionError("bias_pd never fell after en")
    await Timer(100, unit="ns")
    await ReadOnly()
    assert int(dut.div_rst_n.value) == 0, "divider domain left reset without a clk_div edge"
    await Timer(1, unit="ns")

    # Clock the divider domain and count edges until it leaves reset
    cocotb.start_soon(Clock(dut.clk_div, 7800, unit="ps").start())
    edges = 0
    while edges < 64:
        await FallingEdge(dut.clk_div)
        edges += 1
        await ReadOnly()
        if int(dut.div_rst_n.value) == 1:
            break
    dut._log.info(f"divider domain released after {edges} falling clk_div edges")
    assert edges == EXPECTED_EDGES, f"released after {edges} edges, expected {EXPECTED_EDGES}"
