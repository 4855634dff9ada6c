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
COPY_WAIT = 160
IDLE_POLL = 0.1e-6
IDLE_LIMIT = 5e-6
WORD_TIME = IDLE_LIMIT + LOCK_LIMIT + (SWEEP_SETTLE + SWEEP_RECORD + 8) * PERIOD
# With the spread off the modulator runs the FRAC word less the triangle's half depth
HALF_DEPTH = 1024 * 1049
SWEEP_EVENTS = (("lol", "rises"), ("lor", "rises"), ("cp_hold", "rises"), ("lock", "falls"))


async def write_fraction(bench, fraction):
    """Set the modulator's fraction through FRAC, low half first."""
    value = fraction + HALF_DEPTH
    await bench.apb_write(harness.ADDR_FRAC_LO, value & 0xFFFF)
    await bench.apb_write(harness.ADDR_FRAC_HI, value >> 16)


async def disable(bench):
    """Lower en and wait until the status shows the sequencer idle; return the time."""
    bench.dut.en.value = 0
    limit = bench.now() + IDLE_LIMIT
    while bench.now() < limit:
        status = await bench.apb_read(harness.ADDR_STATUS)
        if ((status >> harness.STATE_SHIFT) & harness.STATE_MASK == 0
                and not status & harness.STATUS_RUNNING):
            return bench.now()
        await bench.wait_for(IDLE_POLL)
    raise RuntimeError(f"the sequencer was not idle {IDLE_LIMIT * 1e6:.0f} us after en fell")


async def sweep_word(bench, fraction):
    """Reach one word as a user does, from a disabled loop, and record its divider edges."""
    idle = await disable(bench)
    await write_fraction(bench, fraction)
    enabled = await bench.enable(harness.CONTROL_DTC)
    entry = {"word": 25 + fraction / (1 << 24), "fraction": fraction, "idle": idle,
             "enabled": enabled}
    locked = await bench.wait_for_level("lock", 1, enabled + LOCK_LIMIT)
    if locked is None:
        entry["locked"] = None
        cocotb.log.info(f"sweep: word {entry['word']:.7f} never locked")
        return entry

    # Lock comes only after the calibration stage, so the gears have finished
    await bench.wait_until(locked + COPY_WAIT * PERIOD)
    status = await bench.apb_read(harness.ADDR_STATUS)
    entry.update(locked=locked, stage=(status >> harness.STAGE_SHIFT) & harness.STAGE_MASK,
                 gain=await bench.apb_read(harness.ADDR_GAIN) / 256,
                 trim=await bench.apb_read(harness.ADDR_TRIM))

    # Settle, then record
    start = locked + (SWEEP_SETTLE + 2) * PERIOD
    await bench.wait_until(start)
    slips = bench.loop.slips
    await bench.wait_until(start + (SWEEP_RECORD + 2) * PERIOD)
    first = bench.cycle_index(start)
    last = first + SWEEP_RECORD
    entry.update(start=start, end=bench.now(), slips=bench.loop.slips - slips,
                 rise=[float(value) for value in bench.trace["rise"][first:last]],
                 ratio=[int(value) for value in bench.trace["ratio"][first:last]],
                 code_low=int(min(bench.trace["code"][first:last])),
                 code_high=int(max(bench.trace["code"][first:last])))
    cocotb.log.info(f"sweep: word {entry['word']:.7f} locked {(locked - enabled) * 1e6:.2f} us "
                    f"after en, codes {entry['code_low']} to {entry['code_high']}, gain "
                    f"{entry['gain']:.3f}, trim {entry['trim']}")
    return entry


@cocotb.test()
async def fractional_sweep(dut):
    parameters = load_parameters()
    bench = LoopBench(dut, parameters=parameters, seed=SEED, first_edge=FIRST_EDGE,
                      end=SWEEP_WORDS_MOST * WORD_TIME + 10e-6)
    await bench.start()
    result = {"errors": bench.errors, "words": []}

    # Lock first at the spread's bottom, the lowest word of every sweep
    first = await sweep_word(bench, spur.word_fraction(spur.WORD_MIN))
    result["words"].append(first)
    if first["locked"] is None:
        bench.stop()
        record("sweep", result)
        return
    words = closed_loop.sweep_words(first["gain"])
    if spur.word_fraction(words[0]) != first["fraction"]:
        raise RuntimeError(f"the sweep starts at {words[0]:.7f}, not at the first lock's word")
    if len(words) > SWEEP_WORDS_MOST:
        raise RuntimeError(f"{len(words)} sweep words overrun the reference schedule")
    result["gain"] = first["gain"]
    cocotb.log.info(f"sweep: gain {first['gain']:.3f} codes a VCO period, {len(words)} words")

    for word in words[1:]:
        result["words"].append(await sweep_word(bench, spur.word_fraction(word)))

    await disable(bench)
    result["events"] = {f"{name}_{edge}": getattr(bench, edge)(name) for name, edge in SWEEP_EVENTS}
    bench.stop()
    record("sweep", result)
