"""Closed-loop runs of the model bench at a corner's parameters"""

import json
import os
from pathlib import Path

import numpy as np
import cocotb

import harness
import schedule
from harness import LoopBench
from spreadclock import closed_loop, spur
from spreadclock.phase_model import ModelParameters

PERIOD = schedule.REFERENCE_PERIOD
FIRST_EDGE = 100e-9
SEED = 11
LOCK_LIMIT = 150e-6
TRIANGLE_CYCLES = 4096
TRIANGLE_PERIOD = TRIANGLE_CYCLES * PERIOD
STOPS = 8
SETTLE_CYCLES = 1024
HOLDOVER = 100e-6
HOLD_TIME = HOLDOVER + 0.5e-6
RETURN_OFFSET = 0.003
RELOCK_WAIT = 40e-6
TRACE_MARGIN = 1e-6


def load_parameters():
    """The corner's parameters from the file that the model bench wrote."""
    data = json.loads(Path(os.environ["MODEL_PARAMETERS"]).read_text())
    return ModelParameters(**data)


def record(key, value):
    """Add one run's record to the records file."""
    path = Path(os.environ["MODEL_RECORDS"])
    records = json.loads(path.read_text()) if path.exists() else {}
    records[key] = value
    path.write_text(json.dumps(records, indent=1))


def triangle_phase(dut):
    return int(dut.u_control.u_triangle.phase.value)


def window(bench, first, last, *keys):
    """Trace columns for the divider cycles whose falling edge lies between two case times."""
    falls = np.asarray(bench.trace["fall"])
    chosen = np.nonzero((falls >= first) & (falls <= last))[0]
    return {key: [float(bench.trace[key][index]) for index in chosen] for key in keys}


# Start to lock with the spread on, and one triangle period after it
@cocotb.test()
async def lock_and_triangle(dut):
    parameters = load_parameters()
    bench = LoopBench(dut, parameters=parameters, seed=SEED, first_edge=FIRST_EDGE,
                      end=LOCK_LIMIT + TRIANGLE_PERIOD + 10e-6)
    await bench.start()
    enabled = await bench.enable(harness.CONTROL_RUN)
    locked = await bench.wait_for_level("lock", 1, enabled + LOCK_LIMIT)
    result = {"enabled": enabled, "lock_rises": bench.rises("lock"), "errors": bench.errors}
    if locked is not None:
        result["lock_phase"] = triangle_phase(dut)
        result["locked"] = locked
        await bench.wait_until(locked + TRIANGLE_PERIOD + 2e-6)
        result.update(window(bench, locked, locked + TRIANGLE_PERIOD + PERIOD, "rise", "ratio"))
        result["lock_rises"] = bench.rises("lock")
        result["lol_rises"] = bench.rises("lol")
        result["lor_rises"] = bench.rises("lor")
        result["cal_fail_rises"] = bench.rises("cal_fail")
    bench.stop()
    record("lock", result)
    cocotb.log.info(f"lock flag {'never raised' if locked is None else f'{(locked - enabled) * 1e6:.2f} us after en'}")


def stop_moment(locked, lock_phase, point):
    """Case time at which the triangle reaches point/8 of its period, at least 1024 cycles after lock."""
    target = point * TRIANGLE_CYCLES // STOPS
    cycles = SETTLE_CYCLES + (target - lock_phase - SETTLE_CYCLES) % TRIANGLE_CYCLES
    return locked + cycles * PERIOD


# Reference stopped at eight points of the triangle, held 100 us and returned
def stop_case(point):
    async def case_test(dut):
        parameters = load_parameters()
        path = Path(os.environ["MODEL_RECORDS"])
        lock = json.loads(path.read_text()).get("lock", {})
        if "locked" not in lock:
            record(f"stop{point}", {"skipped": "no lock in the lock run"})
            return
        moment = stop_moment(lock["locked"], lock["lock_phase"], point)
        offset = RETURN_OFFSET if point % 2 == 0 else -RETURN_OFFSET
        (interruption, missing), = schedule.plan_interruptions(
            first_edge=FIRST_EDGE, period=PERIOD, moments=[moment],
            stop_phases=[point / STOPS], return_phases=[point / STOPS], offsets=[offset],
            hold=HOLD_TIME)
        end = interruption.back + RELOCK_WAIT + 2e-6
        bench = LoopBench(dut, parameters=parameters, seed=SEED, first_edge=FIRST_EDGE, end=end,
                          interruptions=[interruption])
        await bench.start()
        enabled = await bench.enable(harness.CONTROL_RUN)
        await bench.wait_until(interruption.stop)
        phase = triangle_phase(dut)
        await bench.wait_until(interruption.back)
        relocked = await bench.wait_for_level("lock", 1, interruption.back + RELOCK_WAIT)
        if relocked is None:
            await bench.wait_until(interruption.back + RELOCK_WAIT)
        result = {"enabled": enabled, "stop": interruption.stop, "missing": missing,
                  "back": interruption.back, "offset": offset, "phase_at_stop": phase,
                  "lock_at_stop": bench.level_at("lock", interruption.stop),
                  "lock_rises": bench.rises("lock"), "cp_hold_rises": bench.rises("cp_hold"),
                  "lor_rises": bench.rises("lor"), "errors": bench.errors}
        result.update(window(bench, missing - TRACE_MARGIN, missing + HOLDOVER + TRACE_MARGIN,
                             "fall", "frequency"))
        bench.stop()
        record(f"stop{point}", result)
        cocotb.log.info(f"stop {point}: triangle phase {phase}, relock "
                        f"{'none' if relocked is None else f'{(relocked - interruption.back) * 1e6:.2f} us'}")

    return case_test


for number in range(STOPS):
    globals()[f"stop_{number}"] = cocotb.test(name=f"stop_{number}")(stop_case(number))


# Fractional spur sweep with the spread off
SWEEP_SETTLE = 1024
SWEEP_RECORD = 1 << 13
SWEEP_WORDS_MOST = 40
WALK_STEP = round(0.004 * (1 << 24))
WALK_CYCLES = 64
COPY_WAIT = 160
# With the spread off the modulator runs the FRAC word less the triangle's half depth
HALF_DEPTH = 1024 * 1049


async def write_fraction(bench, fraction):
    """Set the modulator's fraction through FRAC, low half first."""
    value = fraction + HALF_DEPTH
    await bench.apb_write(harness.ADDR_FRAC_LO, value & 0xFFFF)
    await bench.apb_write(harness.ADDR_FRAC_HI, value >> 16)


@cocotb.test()
async def fractional_sweep(dut):
    parameters = load_parameters()
    cycles = SWEEP_WORDS_MOST * (SWEEP_SETTLE + SWEEP_RECORD + 20 * WALK_CYCLES)
    bench = LoopBench(dut, parameters=parameters, seed=SEED, first_edge=FIRST_EDGE,
                      end=LOCK_LIMIT + cycles * PERIOD)
    await bench.start()
    enabled = await bench.enable(harness.CONTROL_DTC)
    locked = await bench.wait_for_level("lock", 1, enabled + LOCK_LIMIT)
    result = {"enabled": enabled, "errors": bench.errors, "words": []}
    if locked is None:
        bench.stop()
        record("sweep", result)
        return

    # Read the calibrated gain once a fresh copy has crossed
    await bench.wait_until(locked + COPY_WAIT * PERIOD)
    gain = await bench.apb_read(harness.ADDR_GAIN) / 256
    result.update(locked=locked, gain=gain, trim=await bench.apb_read(harness.ADDR_TRIM))
    words = closed_loop.sweep_words(gain)
    if len(words) > SWEEP_WORDS_MOST:
        raise RuntimeError(f"{len(words)} sweep words overrun the reference schedule")
    cocotb.log.info(f"sweep: gain {gain:.3f} codes a VCO period, {len(words)} words")

    # Walk the word in small steps, then settle and record at each word
    fraction = (await bench.apb_read(harness.ADDR_FRAC_HI) << 16
                | await bench.apb_read(harness.ADDR_FRAC_LO)) - HALF_DEPTH
    slips = bench.loop.slips
    for word in words:
        target = spur.word_fraction(word)
        while fraction != target:
            fraction += max(-WALK_STEP, min(WALK_STEP, target - fraction))
            await write_fraction(bench, fraction)
            if fraction != target:
                await bench.wait_for(WALK_CYCLES * PERIOD)
        start = bench.now() + (SWEEP_SETTLE + 2) * PERIOD
        await bench.wait_until(start + (SWEEP_RECORD + 2) * PERIOD)
        first = bench.cycle_index(start)
        last = first + SWEEP_RECORD
        entry = {"word": 25 + target / (1 << 24), "fraction": target, "start": start,
                 "rise": [float(value) for value in bench.trace["rise"][first:last]],
                 "ratio": [int(value) for value in bench.trace["ratio"][first:last]],
                 "code_low": int(min(bench.trace["code"][first:last])),
                 "code_high": int(max(bench.trace["code"][first:last])),
                 "gain": await bench.apb_read(harness.ADDR_GAIN) / 256,
                 "trim": await bench.apb_read(harness.ADDR_TRIM)}
        result["words"].append(entry)
        cocotb.log.info(f"sweep: word {entry['word']:.7f} recorded, codes {entry['code_low']} to "
                        f"{entry['code_high']}, gain {entry['gain']:.3f}, trim {entry['trim']}")

    result.update(end=bench.now(), slips=bench.loop.slips - slips, lock_rises=bench.rises("lock"),
                  lock_falls=bench.falls("lock"), lol_rises=bench.rises("lol"),
                  cp_hold_rises=bench.rises("cp_hold"), lor_rises=bench.rises("lor"))
    bench.stop()
    record("sweep", result)
