"""Missing reference at start-up and disable without a reference, with short windows."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from apb import apb_read, apb_write
from mash_bench import hold_idle
from sequence_bench import ADDR_CTRL, ADDR_STATUS, IdealLoop, start, wait_for

MISSING_REFERENCE = 1 << 5


@cocotb.test()
async def missing_reference_is_reported_on_pclk(dut):
    hold_idle(dut)
    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    cocotb.start_soon(Clock(dut.pclk, 10000, unit="ps").start())
    await Timer(30, unit="ns")
    dut.rst_n.value = 1
    await Timer(50, unit="ns")
    await apb_write(dut, ADDR_CTRL, 0b0110)
    dut.en.value = 1

    # No reference: start-up can't progress, and pclk says why
    await Timer(3, unit="us")
    status = await apb_read(dut, ADDR_STATUS)
    dut._log.info("status without a reference %#06x, bias_pd %d", status, int(dut.bias_pd.value))
    assert status & MISSING_REFERENCE and int(dut.bias_pd.value) == 1

    # Start the reference: the flag clears and the bias starts
    cocotb.start_soon(Clock(dut.clk_ref, 8000, unit="ps").start())
    await Timer(1, unit="us")
    status = await apb_read(dut, ADDR_STATUS)
    dut._log.info("status with the reference %#06x, bias_pd %d", status, int(dut.bias_pd.value))
    assert not status & MISSING_REFERENCE and int(dut.bias_pd.value) == 0


@cocotb.test()
async def disable_without_reference(dut):
    loop = IdealLoop(dut)
    await start(dut, loop)
    dut.en.value = 1
    await wait_for(dut, "lock", 1, 20_000)

    # Stop the reference, then drop en: clk_div closes the gate, then powers down
    loop.reference_on = False
    await Timer(200, unit="ns")
    assert int(dut.lor.value) == 1 and int(dut.out_en.value) == 1
    dut.en.value = 0
    t_off = cocotb.utils.get_sim_time(unit="ns")
    await wait_for(dut, "out_en", 0, 100, step_ns=1)
    t_gate = cocotb.utils.get_sim_time(unit="ns") - t_off
    assert int(dut.bias_pd.value) == 0
    await wait_for(dut, "bias_pd", 1, 200, step_ns=1)
    t_bias = cocotb.utils.get_sim_time(unit="ns") - t_off
    dut._log.info("disable without a reference: out_en low after %d ns, bias_pd high after %d ns",
                  t_gate, t_bias)
    assert t_bias - t_gate >= 3 * 8

    # Enable again and return the reference: the sequence starts over and locks
    await Timer(1, unit="us")
    assert int(dut.bias_pd.value) == 1
    dut.en.value = 1
    await Timer(200, unit="ns")
    loop.reference_on = True
    await wait_for(dut, "bias_pd", 0, 1000)
    await wait_for(dut, "cp_preset", 0, 20_000)
    await wait_for(dut, "lock", 1, 20_000)
    assert int(dut.out_en.value) == 1 and int(dut.lor.value) == 0


@cocotb.test()
async def reference_lost_during_search_restarts_it(dut):
    loop = IdealLoop(dut)
    await start(dut, loop)
    dut.en.value = 1
    await wait_for(dut, "bias_pd", 0, 1000)
    await Timer(2, unit="us")
    assert int(dut.cp_preset.value) == 1 and int(dut.u_control.phase.value) == 1

    # Four still periods before lock raise lor; the search waits, then restarts
    loop.reference_on = False
    await wait_for(dut, "lor", 1, 100, step_ns=1)
    assert int(dut.cp_hold.value) == 1 and int(dut.cp_preset.value) == 1
    await Timer(1, unit="us")
    loop.reference_on = True
    await wait_for(dut, "lor", 0, 200)
    await wait_for(dut, "lock", 1, 20_000)


@cocotb.test()
async def first_lock_missing_restarts_the_search(dut):
    """A loop left 5 % off after the release slips too often to lock."""
    loop = IdealLoop(dut)
    loop.locked_period = 8400
    await start(dut, loop)
    dut.en.value = 1
    await wait_for(dut, "cp_preset", 0, 20_000)
    released = cocotb.utils.get_sim_time(unit="ns")
    await wait_for(dut, "cp_preset", 1, 10_000)
    waited = cocotb.utils.get_sim_time(unit="ns") - released
    dut._log.info("search restarted %.0f ns after the preset's release", waited)
    assert int(dut.u_control.phase.value) == 1 and int(dut.cp_hold.value) == 1
    assert int(dut.lock.value) == 0 and int(dut.pfd_guard.value) == 0
    assert 500 * 8.4 <= waited <= 530 * 8.4
