"""Unit benches of the sequence logic with ideal clocks."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

from icarus import LOGIC_SOURCES, run_icarus  # noqa: E402

DETECTOR_SOURCES = LOGIC_SOURCES + [ROOT / "tests" / "cocotb" / "reference_detector.sv"]

UNITS = {
    "monitor": ("reference_detector", "monitor_bench", [
        "lock_after_256_single_periods",
        "empty_period_holds_and_second_raises_lor",
        "dithered_edge_at_the_falling_edge_in_a_relock",
        "stop_in_a_relock_is_four_still_periods",
        "empty_period_then_edge_is_a_slip",
        "double_edge_is_a_slip",
        "two_double_periods_are_no_lor",
        "before_lock_only_four_still_periods_are_lor",
        "marginal_slip_before_the_edge_is_lol",
        "marginal_slip_after_the_edge_is_lor",
        "marginal_slip_on_the_edge_settles",
    ], DETECTOR_SOURCES),
    "triangle": ("spreadclock_triangle", "triangle_bench", [
        "triangle_from_the_centre",
        "frozen_while_not_advancing",
    ]),
    "search": ("spreadclock_band_search", "search_bench", [
        "decisions_follow_scripted_counts",
        "band_model_ends_nearest",
    ]),
    "calibration": ("spreadclock_calibration", "calibration_bench", [
        "gain_steps_up_when_the_sign_agrees_with_e",
        "trim_follows_the_mean_sign_and_fails_at_both_ends",
        "gain_fails_at_both_ends",
        "frozen_while_not_running",
        "gears_shrink_the_step",
        "cubic_steps_with_its_own_shape",
    ]),
}


@pytest.mark.parametrize("unit", sorted(UNITS))
def test_unit_bench(unit):
    toplevel, module, expected, *sources = UNITS[unit]
    names = run_icarus(toplevel, module, f"unit_{unit}", *sources)

    # Refuse a run that skipped a case
    assert names == expected, names


@pytest.mark.parametrize("ratio", [0.94, 0.97, 0.995, 1.005, 1.03, 1.06])
def test_window_count_with_the_vco_off_target(ratio):
    names = run_icarus("spreadclock_ctrl", "count_bench", f"count_{ratio}",
                       extra_env={"VCO_RATIO": str(ratio)})
    assert names == ["window_counts"], names


def test_automatic_sequence_with_ideal_clocks():
    names = run_icarus("spreadclock_ctrl", "sequence_bench", "sequence")
    assert names == ["sequence_to_lock"], names


SHORT = {"START_CYCLES": 20, "SEARCH_WINDOW": 32, "REFINE_WINDOW": 64, "LOCK_CYCLES": 32,
         "GEAR1_CYCLES": 32, "GEAR2_CYCLES": 32, "GEAR3_CYCLES": 32, "ACQUIRE_LIMIT": 512}


def test_disable_and_missing_reference_with_short_windows():
    names = run_icarus("spreadclock_ctrl", "disable_bench", "disable", parameters=SHORT)
    assert names == ["missing_reference_is_reported_on_pclk", "disable_without_reference",
                     "reference_lost_during_search_restarts_it",
                     "first_lock_missing_restarts_the_search"], names


def test_manual_sequence_orders_the_gate_and_the_bias():
    names = run_icarus("spreadclock_ctrl", "manual_bench", "manual", parameters={"RESET_MANUAL": 1})
    assert names == ["manual_gate_opens_after_the_bias_and_closes_before_it",
                     "manual_disable_before_the_gate_opens"], names
