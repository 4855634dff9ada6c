"""Modulator and DTC code of spreadclock_ctrl against the closed form."""

import os
import random

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from apb import apb_read, apb_write
from mash_reference import MODULUS, edge_residual_steps, expected_sequences

STEPS = 400
RESIDUAL_LIMIT = 1.0 + 2.0**-7
LEAD = int(os.environ.get("RATIO_LEAD", "1"))

ADDR_CTRL = 0x00
ADDR_FRAC_LO = 0x02
ADDR_FRAC_HI = 0x04
ADDR_GAIN = 0x06
ADDR_CUBIC = 0x0E


def word_to_frac(word):
    return round((word - 25.0) * MODULUS)


def gain_to_register(gain):
    return round(gain * 256.0)


def hold_idle(dut):
    """Hold the logic in reset with en low and the register port idle."""
    dut.rst_n.value = 0
    dut.en.value = 0
    dut.sign.value = 0
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0


async def start_reference(dut):
    """Start the reference and register clocks, then release the reset."""
    cocotb.start_soon(Clock(dut.clk_ref, 8000, unit="ps").start())
    cocotb.start_soon(Clock(dut.pclk, 10000, unit="ps").start())
    await Timer(30, unit="ns")
    dut.rst_n.value = 1
    await Timer(50, unit="ns")


async def start(dut):
    """Start the clocks and hold the logic in reset with en low."""
    hold_idle(dut)

    # Give clk_div a 25 % duty cycle, as the divider does
    cocotb.start_soon(divider_clock(dut))
    await start_reference(dut)


async def divider_clock(dut):
    await Timer(3, unit="ns")
    while True:
        dut.clk_div.value = 1
        await Timer(2, unit="ns")
        dut.clk_div.value = 0
        await Timer(6, unit="ns")


async def run_case(dut, frac, gain_register, dtc_enable=True, cubic=None):
    """Program one word and gain, run the loop logic, return p and code."""
    await RisingEdge(dut.pclk)
    dut.en.value = 0
    await Timer(100, unit="ns")
    await apb_write(dut, ADDR_FRAC_LO, frac & 0xFFFF)
    await apb_write(dut, ADDR_FRAC_HI, frac >> 16)
    await apb_write(dut, ADDR_GAIN, gain_register)
    if cubic is not None:
        await apb_write(dut, ADDR_CUBIC, cubic & 0xFFFF)
    await apb_write(dut, ADDR_CTRL, (0b11 if dtc_enable else 0b01) | (0b1000 if cubic is not None else 0))
    assert await apb_read(dut, ADDR_FRAC_LO) == frac & 0xFFFF
    assert await apb_read(dut, ADDR_GAIN) == gain_register
    dut.en.value = 1

    # Record p and code after every falling edge that the modulator takes
    p_values = []
    codes = []
    while len(p_values) < STEPS:
        await FallingEdge(dut.clk_div)
        stepped = int(dut.div_rst_n.value) == 1
        await ReadOnly()
        if stepped:
            p_values.append(int(dut.p.value))
            codes.append(int(dut.code.value))
    return np.array(p_values), np.array(codes)


def check_case(dut, name, frac, gain_register, p_values, codes, dtc_enable=True, residual=True,
               cubic=None):
    p_expected, codes_expected = expected_sequences(frac, gain_register, STEPS, LEAD, dtc_enable,
                                                    cubic)
    p_miss = np.flatnonzero(p_values != p_expected)
    code_miss = np.flatnonzero(codes != codes_expected)
    dut._log.info(
        "%s: word %.6f gain %.3f, p range %d..%d, code range %d..%d",
        name, 25 + frac / MODULUS, gain_register / 256, p_values.min(), p_values.max(),
        codes.min(), codes.max(),
    )
    assert p_miss.size == 0, f"{name}: p differs at step {p_miss[0]}: {p_values[p_miss[0]]} != {p_expected[p_miss[0]]}"
    assert code_miss.size == 0, f"{name}: code differs at step {code_miss[0]}: {codes[code_miss[0]]} != {codes_expected[code_miss[0]]}"
    assert set(np.unique(p_values)) <= {8, 9, 10, 11}, f"{name}: p outside ratios 24 to 27"
    if residual:
        worst = np.max(np.abs(edge_residual_steps(p_values, codes, frac, gain_register, LEAD)))
        dut._log.info("%s: worst edge residual %.4f code steps", name, worst)
        assert worst < RESIDUAL_LIMIT, f"{name}: edge residual {worst:.4f} steps"


@cocotb.test()
async def word_25_5(dut):
    """Word 25.5 at the typical and fast gains."""
    await start(dut)
    for gain in (78.0, 113.6):
        frac, gain_register = word_to_frac(25.5), gain_to_register(gain)
        p_values, codes = await run_case(dut, frac, gain_register)
        check_case(dut, f"25.5 gain {gain}", frac, gain_register, p_values, codes)


@cocotb.test()
async def random_words(dut):
    """Random words and gains over the spread range, ends included."""
    await start(dut)
    rng = random.Random(20261)
    cases = [(25.472, 47.0), (25.6, 120.0)]
    cases += [(rng.uniform(25.472, 25.6), rng.uniform(40.0, 126.0)) for _ in range(6)]
    for i, (word, gain) in enumerate(cases):
        frac, gain_register = word_to_frac(word), gain_to_register(gain)
        p_values, codes = await run_case(dut, frac, gain_register)
        check_case(dut, f"case {i}", frac, gain_register, p_values, codes)


@cocotb.test()
async def clipped_and_disabled(dut):
    """A gain that clips the code, then the DTC path switched off."""
    await start(dut)
    frac, gain_register = word_to_frac(25.53), gain_to_register(200.0)
    p_values, codes = await run_case(dut, frac, gain_register)
    check_case(dut, "clipped", frac, gain_register, p_values, codes, residual=False)
    assert codes.min() == 0 and codes.max() == 255, "clipping case never reached the code limits"

    p_values, codes = await run_case(dut, frac, gain_register, dtc_enable=False)
    check_case(dut, "dtc off", frac, gain_register, p_values, codes, dtc_enable=False, residual=False)


@cocotb.test()
async def cubic_term(dut):
    """The cubic term of both signs against the closed form, in manual mode."""
    await start(dut)
    frac, gain_register = word_to_frac(25.531), gain_to_register(78.0)
    for cubic in (3 * 256, -5 * 256 - 77):
        p_values, codes = await run_case(dut, frac, gain_register, cubic=cubic)
        check_case(dut, f"cubic {cubic / 256:.2f}", frac, gain_register, p_values, codes,
                   residual=False, cubic=cubic)
        linear = expected_sequences(frac, gain_register, STEPS, LEAD)[1]
        moved = int(np.count_nonzero(codes != linear))
        dut._log.info("cubic %.2f codes: %d of %d codes differ from the linear ones",
                      cubic / 256, moved, STEPS)
        assert moved > STEPS // 10
