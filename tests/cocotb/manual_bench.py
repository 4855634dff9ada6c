"""Order of the output gate and the bias in the manual sequence."""

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from mash_bench import hold_idle, start_reference

T_REF_NS = 8
START_CYCLES = 250
STOP_CYCLES = 4
WATCHED = ("bias_pd", "out_en", "cp_hold", "cp_preset", "run")


async def record(dut, times, stop_ns):
    """Note the time of every change of the watched outputs until stop_ns."""
    last = {name: int(getattr(dut, name).value) for name in WATCHED}
    while get_sim_time(unit="ns") < stop_ns:
        await RisingEdge(dut.clk_ref)
        await Timer(1, unit="ns")
        now = get_sim_time(unit="ns")
        for name in WATCHED:
            value = int(getattr(dut, name).value)
            if value != last[name]:
                times.setdefault(name, []).append((value, now))
                last[name] = value


async def divider_while_biased(dut):
    """Run clk_div while the bias is up, as the VCO does."""
    while True:
        if int(dut.bias_pd.value) == 0:
            dut.clk_div.value = 1
            await Timer(2, unit="ns")
            dut.clk_div.value = 0
            await Timer(6, unit="ns")
        else:
            await Timer(1, unit="ns")


async def manual_run(dut, high_ns):
    """Raise en in manual mode for high_ns, lower it, and return each output's changes."""
    hold_idle(dut)
    dut.clk_div.value = 0
    await start_reference(dut)
    cocotb.start_soon(divider_while_biased(dut))
    await Timer(50, unit="ns")
    times = {}
    enabled = get_sim_time(unit="ns")
    recorder = cocotb.start_soon(record(dut, times, enabled + high_ns + 1000))
    dut.en.value = 1
    await Timer(high_ns, unit="ns")
    dut.en.value = 0
    await recorder
    dut._log.info("en high %.1f to %.1f ns; changes %s", enabled, enabled + high_ns, times)
    return times, enabled, enabled + high_ns


def change(times, name, value):
    """Return the time of the single change of an output to value."""
    found = [time for level, time in times.get(name, []) if level == value]
    assert len(found) == 1, f"{name} went to {value} {len(found)} times"
    return found[0]


@cocotb.test()
async def manual_gate_opens_after_the_bias_and_closes_before_it(dut):
    times, enabled, disabled = await manual_run(dut, 4000)

    # Enable: the bias, the pump and the divider domain start on one edge, the gate 2 us later
    bias_on = change(times, "bias_pd", 0)
    gate_open = change(times, "out_en", 1)
    assert enabled < bias_on < enabled + 4 * T_REF_NS, "the bias starts late"
    assert gate_open - bias_on == START_CYCLES * T_REF_NS, (
        f"out_en rose {gate_open - bias_on:.0f} ns after the bias started")
    assert change(times, "cp_hold", 0) == bias_on and change(times, "cp_preset", 0) == bias_on
    assert change(times, "run", 1) == bias_on

    # Disable: the gate closes, then the bias, then the divider domain stops
    gate_shut = change(times, "out_en", 0)
    bias_off = change(times, "bias_pd", 1)
    assert disabled < gate_shut < disabled + 4 * T_REF_NS, "the gate closes late"
    assert bias_off - gate_shut == STOP_CYCLES * T_REF_NS, (
        f"bias_pd rose {bias_off - gate_shut:.0f} ns after out_en fell")
    assert change(times, "run", 0) == bias_off + T_REF_NS


@cocotb.test()
async def manual_disable_before_the_gate_opens(dut):
    times, enabled, disabled = await manual_run(dut, 1000)
    assert "out_en" not in times, "out_en moved although en fell during the start"
    bias_on = change(times, "bias_pd", 0)
    bias_off = change(times, "bias_pd", 1)
    assert bias_on < disabled < bias_off, "the bias is not up while en is high"
    assert bias_off - disabled >= STOP_CYCLES * T_REF_NS
