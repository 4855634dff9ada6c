"""Closed-loop cases of spreadclock_ctrl around the phase model"""

from dataclasses import replace

import numpy as np
import cocotb

import harness
import schedule
from harness import LoopBench, run_case

PERIOD = schedule.REFERENCE_PERIOD
LOCK_LIMIT = 150e-6
TRIANGLE_PERIOD = 4096 * PERIOD
TRIANGLE_DEPTH = 0.128
WORD_WINDOW = 256
SEARCH_WINDOW = 256
SHORTEST_WINDOW = 128
RESET_BAND = 0
BAND_SEARCH_LIMIT = 80e-6
RELOCK_LIMIT = 20e-6
DETECT_LIMIT = 2.0
CALIBRATION_LIMIT = 400e-6
GAIN_TOLERANCE = 0.01
SIGN_MEAN_TOLERANCE = 0.05
SIGN_WINDOW = 1024
VCO_FACTORS = (0.94, 0.97, 0.995, 1.005, 1.03, 1.06)
TARGET_FRACTIONS = (0.1, 0.5, 0.9)
START_FACTORS = (0.99, 1.01, 0.94, 1.06)
START_PHASES = 16
STOP_PHASES = 8
RETURN_PHASES = 16
RETURN_OFFSET = 0.003
HOLD_TIME = 1e-6
EVENT_SPACING = 22e-6
FIRST_EVENT = 110e-6
ZERO_GAP = 15e-12


def gear_step(cycles):
    """Gain step of the gear that the calibration runs after `cycles` of it."""
    ends = np.cumsum(harness.GEAR_CYCLES)
    return harness.GEAR_STEPS[min(int(np.searchsorted(ends, cycles, side="right")), len(ends) - 1)]


def lock_time_note(case, bench, enabled, locked):
    if locked is not None:
        case.note(f"lock flag {(locked - enabled) * 1e6:.2f} us after en")


async def start_to_lock(bench, case, control=None):
    """Start the bench, raise en and wait for the lock flag; return (en time, lock time or None)."""
    await bench.start()
    enabled = await bench.enable(control)
    locked = await bench.wait_for_level("lock", 1, enabled + LOCK_LIMIT)
    lock_time_note(case, bench, enabled, locked)
    return enabled, locked


def never_rose(case, bench, name, first, last, label=None):
    rises = [moment for moment in bench.rises(name) if first <= moment <= last]
    return case.check(label or f"{name} stays low", not rises,
                      f"rose at {rises[0] * 1e6:.3f} us" if rises else "")


# Start to lock with the spread on
@cocotb.test()
async def lock_with_spread(dut):
    async def body(case):
        bench = LoopBench(dut, seed=11, end=LOCK_LIMIT + TRIANGLE_PERIOD + 20e-6)
        enabled, locked = await start_to_lock(bench, case, harness.CONTROL_RUN)
        if not case.check("lock flag raised", locked is not None, f"within {LOCK_LIMIT * 1e6:.0f} us"):
            bench.stop()
            return
        await bench.wait_until(locked + TRIANGLE_PERIOD + 2e-6)
        means = bench.word_means(locked, locked + TRIANGLE_PERIOD, WORD_WINDOW)
        span = means.max() - means.min()
        expected_span = TRIANGLE_DEPTH * (1 - 2 * WORD_WINDOW / 4096)
        case.check("triangle span", abs(span - expected_span) < 0.1 * TRIANGLE_DEPTH,
                   f"{span:.4f} of the word against {expected_span:.4f}")
        case.check("triangle top", abs(means.max() - harness.TOP_WORD) < 0.1 * TRIANGLE_DEPTH,
                   f"{means.max():.4f} against {harness.TOP_WORD}")
        never_rose(case, bench, "cal_fail", enabled, bench.now())
        never_rose(case, bench, "lol", locked, bench.now(), "lol stays low in lock")
        never_rose(case, bench, "lor", enabled, bench.now())
        bench.stop()

    await run_case("lock_with_spread", body)


# Calibration that can't succeed
@cocotb.test()
async def calibration_cannot_succeed(dut):
    async def body(case):
        for level in (1, 0):
            bench = LoopBench(dut, seed=12 + level, end=LOCK_LIMIT + CALIBRATION_LIMIT,
                              sign_override=level)
            await bench.start()
            enabled = await bench.enable(harness.CONTROL_RUN)
            failed = await bench.wait_for_level("cal_fail", 1, enabled + LOCK_LIMIT + CALIBRATION_LIMIT)
            case.check(f"cal_fail raised with the sign stuck at {level}", failed is not None,
                       f"after {(failed - enabled) * 1e6:.1f} us" if failed is not None else "")
            bench.stop()

    await run_case("calibration_cannot_succeed", body)


# Band search
async def band_search(dut, case, parameters, seed):
    bench = LoopBench(dut, parameters=parameters, seed=seed, end=BAND_SEARCH_LIMIT + 10e-6)
    await bench.start()
    enabled = await bench.enable(harness.CONTROL_RUN)
    first = await bench.wait_for_level("cp_preset", 1, enabled + 10e-6)
    released = await bench.wait_for_level("cp_preset", 0, enabled + BAND_SEARCH_LIMIT)
    bench.stop()
    if not case.check("search ended", first is not None and released is not None,
                      f"cp_preset released after {(released - enabled) * 1e6:.1f} us"
                      if released is not None else ""):
        return

    # Decisions on every measured window
    frequencies = harness.preset_frequencies(parameters)
    target = bench.target_frequency()
    last = bench.cycle_index(released)
    segments = schedule.band_segments(bench.trace["band"][:last])
    if segments and segments[0][0] == RESET_BAND:
        segments = segments[1:]
    decisions = schedule.search_decisions(segments, lambda band: frequencies[band], target,
                                          SEARCH_WINDOW, harness.REFINE_WINDOW, SHORTEST_WINDOW)
    measured = [segment for segment in segments if segment[2] >= SHORTEST_WINDOW]
    case.check("five or more bands measured", len(measured) >= 5,
               f"{len(measured)} bands measured, {len(decisions)} decisions")
    for index, (band, following, side, right) in enumerate(decisions):
        detail = f"band {band} ({frequencies[band] / target - 1:+.3%}) is {side}, next {following}"
        if right is None:
            case.note(f"decision {index} within one count of the target: {detail}")
        else:
            case.check(f"decision {index}", right, detail)

    # Final band the nearest one within a refinement count
    final = bench.trace["band"][last - 1] if last else None
    resolution = target / harness.REFINE_WINDOW
    excess = schedule.nearest_band_error(frequencies, final, target, resolution)
    nearest = int(np.argmin(np.abs(frequencies - target)))
    case.check("final band nearest", excess <= 0,
               f"band {final} at {frequencies[final] / target - 1:+.3%}, nearest {nearest} "
               f"at {frequencies[nearest] / target - 1:+.3%}")


def band_search_case(factor=None, fraction=None, seed=0):
    async def case_test(dut):
        target = harness.CENTRE_WORD / PERIOD
        parameters = harness.typical_parameters()
        if factor is not None:
            parameters = harness.band_table_for(parameters, factor, target)
            name = f"band_search_vco_{factor:g}"
        else:
            parameters = harness.band_table_between(parameters, fraction, target)
            name = f"band_search_target_{fraction:g}"

        async def body(case):
            await band_search(dut, case, parameters, seed)

        await run_case(name, body)

    return case_test


for number, factor in enumerate(VCO_FACTORS):
    globals()[f"band_search_vco_{number}"] = cocotb.test(name=f"band_search_vco_{factor:g}")(
        band_search_case(factor=factor, seed=20 + number))
for number, fraction in enumerate(TARGET_FRACTIONS):
    globals()[f"band_search_target_{number}"] = cocotb.test(name=f"band_search_target_{fraction:g}")(
        band_search_case(fraction=fraction, seed=30 + number))


# Starts at 16 phases before lock
def start_phases_case(factor, seed):
    async def case_test(dut):
        async def body(case):
            target = harness.CENTRE_WORD / PERIOD
            parameters = harness.band_table_for(harness.typical_parameters(), factor, target)
            for phase in range(START_PHASES):
                bench = LoopBench(dut, parameters=parameters, seed=seed * 100 + phase,
                                  start_phase=phase / START_PHASES, end=LOCK_LIMIT)
                await bench.start()
                enabled = await bench.enable(harness.CONTROL_RUN)
                locked = await bench.wait_for_level("pfd_guard", 1, enabled + LOCK_LIMIT)
                last = locked if locked is not None else bench.now()
                never_rose(case, bench, "lor", enabled, last, f"phase {phase}/16 lor stays low")
                case.check(f"phase {phase}/16 locked", locked is not None,
                           f"pfd_guard armed {(locked - enabled) * 1e6:.1f} us after en"
                           if locked is not None else "")
                bench.stop()

        await run_case(f"starts_vco_{factor:g}", body)

    return case_test


for number, factor in enumerate(START_FACTORS):
    globals()[f"starts_vco_{number}"] = cocotb.test(name=f"starts_vco_{factor:g}")(
        start_phases_case(factor, 40 + number))


# Reference stopped and returned in lock
@cocotb.test()
async def reference_stop_and_return(dut):
    async def body(case):
        events = RETURN_PHASES
        plan = schedule.plan_interruptions(
            first_edge=100e-9, period=PERIOD,
            moments=[FIRST_EVENT + index * EVENT_SPACING for index in range(events)],
            stop_phases=[(index % STOP_PHASES) / STOP_PHASES for index in range(events)],
            return_phases=[index / RETURN_PHASES for index in range(events)],
            offsets=[RETURN_OFFSET if index % 2 == 0 else -RETURN_OFFSET for index in range(events)],
            hold=HOLD_TIME)
        end = FIRST_EVENT + events * EVENT_SPACING
        bench = LoopBench(dut, seed=50, end=end, interruptions=[item for item, _ in plan])
        await bench.start()
        await bench.enable(harness.CONTROL_RUN)
        await bench.wait_until(end - 1e-6)

        for index, (interruption, missing) in enumerate(plan):
            label = f"event {index}"
            window_end = interruption.stop + EVENT_SPACING - 2e-6
            locked = bench.level_at("lock", interruption.stop)
            case.check(f"{label} locked before the stop", locked == 1)
            for name in ("cp_hold", "lor"):
                rise = schedule.first_at_or_after(bench.rises(name), interruption.stop)
                delay = schedule.delay_in_periods(missing, rise, PERIOD)
                case.check(f"{label} {name} within {DETECT_LIMIT:g} periods", delay <= DETECT_LIMIT,
                           f"{delay:.2f} periods after the first missing edge")
            relocked = schedule.first_at_or_after(bench.rises("lock"), interruption.back)
            relock_time = schedule.delay_in_periods(interruption.back, relocked, 1e-6)
            case.check(f"{label} relock within 20 us", relock_time <= RELOCK_LIMIT * 1e6,
                       f"{relock_time:.2f} us after the return")
            second = [moment for moment in bench.rises("lor") if interruption.back <= moment < window_end]
            case.check(f"{label} no second lor", not second)
            if relocked is not None:
                never_rose(case, bench, "lol", relocked, window_end, f"{label} no slip after the relock")
        bench.stop()

    await run_case("reference_stop_and_return", body)


# No clk_div while the bias is down, irregular edges after
@cocotb.test()
async def start_without_divider_clock(dut):
    async def body(case):
        bench = LoopBench(dut, seed=60, end=LOCK_LIMIT + 5e-6, runt_widths=(0.05e-9, 2e-9))
        _, locked = await start_to_lock(bench, case, harness.CONTROL_RUN)
        case.check("no clk_div before bias_pd fell", bench.first_divider_edge() >= bench.falls("bias_pd")[0])
        case.check("lock flag raised after irregular start", locked is not None)
        bench.stop()

    await run_case("start_without_divider_clock", body)


# Forced slip in lock
@cocotb.test()
async def forced_slip(dut):
    async def body(case):
        slip = schedule.stop_at_phase(100e-9, FIRST_EVENT, 0.0, PERIOD)
        bench = LoopBench(dut, seed=70, end=FIRST_EVENT + 20e-6, dropped=[slip])
        await bench.start()
        await bench.enable(harness.CONTROL_RUN)
        await bench.wait_until(FIRST_EVENT + 20e-6 - 1e-6)
        case.check("locked before the slip", bench.level_at("lock", slip) == 1)
        lol = schedule.first_at_or_after(bench.rises("lol"), slip)
        delay = schedule.delay_in_periods(slip, lol, PERIOD)
        case.check("lol after the slip", delay <= 4, f"{delay:.2f} periods after the dropped edge")
        never_rose(case, bench, "lor", slip, bench.now(), "no lor on a slip")
        bench.stop()

    await run_case("forced_slip", body)


# Disable while locked and with the reference missing
def check_disable(case, bench, disabled):
    out_en = schedule.first_at_or_after(bench.falls("out_en"), disabled)
    bias_pd = schedule.first_at_or_after(bench.rises("bias_pd"), disabled)
    case.check("out_en falls within 1 us", out_en is not None and out_en - disabled < 1e-6,
               f"{(out_en - disabled) * 1e9:.1f} ns" if out_en is not None else "never")
    case.check("bias_pd rises within 2 us", bias_pd is not None and bias_pd - disabled < 2e-6,
               f"{(bias_pd - disabled) * 1e9:.1f} ns" if bias_pd is not None else "never")
    if out_en is not None and bias_pd is not None:
        case.check("bias_pd a period or more after out_en", bias_pd - out_en >= PERIOD,
                   f"{(bias_pd - out_en) * 1e9:.1f} ns")


@cocotb.test()
async def disable_locked(dut):
    async def body(case):
        bench = LoopBench(dut, seed=80, end=FIRST_EVENT + 10e-6)
        await bench.start()
        await bench.enable(harness.CONTROL_RUN)
        await bench.wait_until(FIRST_EVENT)
        case.check("locked before disable", bench.level("lock") == 1)
        dut.en.value = 0
        await bench.wait_for(5e-6)
        check_disable(case, bench, FIRST_EVENT)
        bench.stop()

    await run_case("disable_locked", body)


@cocotb.test()
async def disable_without_reference(dut):
    async def body(case):
        stop = schedule.stop_at_phase(100e-9, FIRST_EVENT, 0.5, PERIOD)
        lost = schedule.Interruption(stop=stop, back=1.0)
        bench = LoopBench(dut, seed=90, end=FIRST_EVENT + 30e-6, interruptions=[lost])
        await bench.start()
        await bench.enable(harness.CONTROL_RUN)
        await bench.wait_until(stop)
        case.check("locked before the reference stops", bench.level("lock") == 1)
        await bench.wait_for(2e-6)
        disabled = bench.now()
        dut.en.value = 0
        await bench.wait_for(5e-6)
        check_disable(case, bench, disabled)
        status = await bench.apb_read(harness.ADDR_STATUS)
        case.check("status shows the reference lost", status & harness.STATUS_LOR,
                   f"status {status:#06x}")

        bench.stop()

        # Enable with the reference gone: start-up must report it
        stop = schedule.stop_at_phase(100e-9, 2e-6, 0.5, PERIOD)
        bench = LoopBench(dut, seed=91, end=20e-6,
                          interruptions=[schedule.Interruption(stop=stop, back=1.0)])
        await bench.start()
        await bench.wait_until(stop - 0.2e-6)
        status = await bench.apb_read(harness.ADDR_STATUS)
        case.check("no missing reference while it runs", not status & harness.STATUS_MISSING,
                   f"status {status:#06x}")
        await bench.wait_until(stop + 1e-6)
        await bench.enable(harness.CONTROL_RUN)
        await bench.wait_for(10e-6)
        status = await bench.apb_read(harness.ADDR_STATUS)
        case.check("missing reference reported at start", status & harness.STATUS_MISSING,
                   f"status {status:#06x} 10 us after en")
        bench.stop()

    await run_case("disable_without_reference", body)


# Calibration with 15 ps between the pump's zero and the sampler's zero
@cocotb.test()
async def offset_between_zeros(dut):
    async def body(case):
        typical = harness.typical_parameters()
        parameters = replace(typical, pump_offset=-(typical.sampler_offset + ZERO_GAP))
        case.note(f"pump zero at {-parameters.pump_offset * 1e12:+.2f} ps, sampler zero at "
                  f"{parameters.sampler_offset * 1e12:+.2f} ps")
        bench = LoopBench(dut, parameters=parameters, seed=100, end=LOCK_LIMIT + 5e-6)
        enabled, locked = await start_to_lock(bench, case, harness.CONTROL_RUN)
        if not case.check("lock flag raised", locked is not None):
            bench.stop()
            return
        gain = await bench.apb_read(harness.ADDR_GAIN)
        first, last = bench.calibration_window()
        start, stop = bench.cycle_index(first), bench.cycle_index(last)
        frequency = schedule.mean_vco_frequency(bench.trace["rise"][start - 1:stop],
                                                bench.trace["ratio"][start:stop])
        ideal = harness.ideal_gain(parameters, frequency)
        case.check("gain within 1 % of the calibrated value", abs(gain / ideal - 1) <= GAIN_TOLERANCE,
                   f"{gain} against {ideal:.0f} ({gain / ideal - 1:+.2%})")
        signs = bench.trace["sign"][max(start, stop - SIGN_WINDOW):stop]
        mean = float(np.mean(signs))
        case.check("sign mean within 5 %", abs(mean - 0.5) <= SIGN_MEAN_TOLERANCE,
                   f"{mean:.3f} over the last {len(signs)} cycles of calibration")
        trims = bench.trace["trim"]
        case.note(f"trim {trims[start]} at calibration start, {trims[stop - 1]} at its end")
        never_rose(case, bench, "cal_fail", enabled, bench.now())
        bench.stop()

    await run_case("offset_between_zeros", body)


# Reference stopped during calibration
@cocotb.test()
async def stop_during_calibration(dut):
    async def body(case):
        # Find the calibration window without a stop
        probe = LoopBench(dut, seed=110, end=LOCK_LIMIT + 5e-6)
        enabled, locked = await start_to_lock(probe, case, harness.CONTROL_RUN)
        probe.stop()
        if not case.check("probe run locked", locked is not None):
            return
        first, last = probe.calibration_window()
        first, last = first - enabled, last - enabled
        case.note(f"calibration from {first * 1e6:.2f} to {last * 1e6:.2f} us after en")

        # Stop the reference half way through it
        moment = enabled + 0.5 * (first + last)
        plan = schedule.plan_interruptions(first_edge=100e-9, period=PERIOD, moments=[moment],
                                           stop_phases=[0.0], return_phases=[0.0], offsets=[0.0],
                                           hold=HOLD_TIME)
        (interruption, missing), = plan
        bench = LoopBench(dut, seed=110, end=LOCK_LIMIT + 5e-6, interruptions=[interruption])
        await bench.start()
        enabled = await bench.enable(harness.CONTROL_RUN)
        await bench.wait_until(interruption.stop)
        trim_before = bench.trace["trim"][-1]
        await bench.wait_until(interruption.stop + 0.5 * HOLD_TIME)
        gain_before = await bench.apb_read(harness.ADDR_GAIN)
        held = await bench.wait_for_level("cp_hold", 0, interruption.back + RELOCK_LIMIT)
        if not case.check("pump released after the return", held is not None):
            bench.stop()
            return
        await bench.wait_until(held + harness.LOCK_COUNT * PERIOD + 16 * PERIOD)
        trim_after = bench.trace["trim"][-1]
        gain_after = await bench.apb_read(harness.ADDR_GAIN)
        trim_step, gain_step = 1, gear_step(0.5 * (last - first) / PERIOD)
        case.check("trim within one step", abs(trim_after - trim_before) <= trim_step,
                   f"{trim_before} at the stop, {trim_after} after the relock")
        case.check("gain within one step", abs(gain_after - gain_before) <= gain_step,
                   f"{gain_before} at the stop, {gain_after} after the relock, step {gain_step}")
        bench.stop()

    await run_case("stop_during_calibration", body)


# Sampler offset beyond the trim's range
@cocotb.test()
async def trim_beyond_range(dut):
    async def body(case):
        typical = harness.typical_parameters()
        reach = 1.5 * 64 * typical.trim_step
        parameters = replace(typical, sampler_offset=-typical.pump_offset - reach)
        case.note(f"sampler zero {reach * 1e12:.1f} ps from the pump's, 1.5 times the trim's reach")
        bench = LoopBench(dut, parameters=parameters, seed=120, end=LOCK_LIMIT + CALIBRATION_LIMIT)
        await bench.start()
        enabled = await bench.enable(harness.CONTROL_RUN)
        failed = await bench.wait_for_level("cal_fail", 1, enabled + LOCK_LIMIT + CALIBRATION_LIMIT)
        case.check("cal_fail raised", failed is not None,
                   f"after {(failed - enabled) * 1e6:.1f} us" if failed is not None else "")
        if failed is not None:
            trim = bench.trace["trim"][-1]
            case.check("trim at a rail", trim in (0, 127), f"trim {trim}")
        bench.stop()

    await run_case("trim_beyond_range", body)
