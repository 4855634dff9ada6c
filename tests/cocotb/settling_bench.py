"""Stop detector of the settling run"""

import cocotb
from cocotb.triggers import Timer

T_REF_PS = 8000
EDGE_PS = 2000


async def cycle(dut, error_ps):
    """Give one reference edge and one divider edge error_ps after it (None: no divider edge)."""
    first, second = (dut.ref_pfd, dut.div_pfd)
    if error_ps is not None and error_ps < 0:
        first, second = second, first
    await Timer(EDGE_PS, unit="ps")
    first.value = 1
    if error_ps is None:
        await Timer(T_REF_PS - EDGE_PS, unit="ps")
        first.value = 0
        return
    if error_ps:
        await Timer(abs(error_ps), unit="ps")
    second.value = 1
    await Timer(T_REF_PS - EDGE_PS - abs(error_ps), unit="ps")
    first.value = 0
    second.value = 0


async def run(dut, errors, label):
    """Run a sequence of errors and check that the run is not flagged as settled."""
    for error in errors:
        await cycle(dut, error)
        assert dut.settled.value == 0, f"settled during {label}"
    dut._log.info("%s: %d cycles, not settled", label, len(errors))


@cocotb.test()
async def stops_only_on_a_window_that_holds(dut):
    for name in ("vco", "clk_div", "clk_ref", "rst_n", "en", "sign", "ref_pfd", "div_pfd"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")

    # cases that must not stop the run
    await run(dut, [None] * 30, "reference edges without divider edges")
    await run(dut, [-40] * 40, "a steady -40 ps")
    await run(dut, [40] * 40, "a steady +40 ps")
    await run(dut, [100 if k % 5 == 0 else 10 for k in range(40)], "four outliers a window")
    await run(dut, [-20 + k for k in range(41)], "a 1 ps a cycle trend")
    await run(dut, [60] * 16, "a steady 60 ps")

    # 10 ps with two outliers in every window stops after the window fills and holds six times
    pattern = [100 if k % 8 == 3 else -10 if k % 2 else 10 for k in range(40)]
    for count, error in enumerate(pattern, start=1):
        await cycle(dut, error)
        if dut.settled.value == 1:
            break
    assert count == 21, f"settled after {count} cycles, not 21"
    dut._log.info("settled after %d cycles of 10 ps with two outliers a window", count)
