"""Logic bench schedules, figures and results file"""

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))
sys.path.insert(0, str(ROOT / "benches"))
import schedule  # noqa: E402
import logic  # noqa: E402

PERIOD = schedule.REFERENCE_PERIOD


def test_plain_schedule_has_one_edge_a_period():
    edges = schedule.reference_edges(100e-9, 1e-6, PERIOD)
    print(f"{len(edges)} edges from {edges[0] * 1e9:.1f} to {edges[-1] * 1e9:.1f} ns")
    assert len(edges) == 113
    assert np.allclose(np.diff(edges), PERIOD)
    assert edges[-1] < 1e-6


@pytest.mark.parametrize("phase", [0.0, 0.125, 0.5, 0.875])
def test_stop_keeps_the_edges_before_it(phase):
    stop = schedule.stop_at_phase(100e-9, 1e-6, phase, PERIOD)
    back = stop + 2e-6
    edges = schedule.reference_edges(100e-9, 5e-6, PERIOD, [schedule.Interruption(stop, back)])
    before = edges[edges < stop]
    after = edges[edges >= stop]
    print(f"phase {phase}: stop {stop * 1e9:.1f} ns, last edge {before[-1] * 1e9:.1f} ns, "
          f"back {after[0] * 1e9:.1f} ns")
    assert stop - before[-1] == pytest.approx(phase * PERIOD if phase else PERIOD, abs=1e-15)
    assert after[0] == pytest.approx(back, abs=1e-15)


@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_return_runs_at_its_offset(offset):
    interruption = schedule.Interruption(stop=2.004e-6, back=3.001e-6, offset=offset)
    edges = schedule.reference_edges(100e-9, 6e-6, PERIOD, [interruption])
    returned = edges[edges >= interruption.back]
    period = np.diff(returned).mean()
    print(f"offset {offset:+.3%}: period {period * 1e12:.3f} ps")
    assert period == pytest.approx(PERIOD / (1 + offset), rel=1e-9)
    assert (period < PERIOD) == (offset > 0)


def test_plan_places_phases_on_the_running_grid():
    plan = schedule.plan_interruptions(
        first_edge=100e-9, period=PERIOD, moments=[10e-6, 40e-6],
        stop_phases=[0.25, 0.0], return_phases=[0.5, 0.75], offsets=[0.003, -0.003], hold=1e-6)
    edges = schedule.reference_edges(100e-9, 60e-6, PERIOD, [item for item, _ in plan])
    (first, first_missing), (second, second_missing) = plan

    # First stop a quarter period after an edge, return half a period off the old grid
    last = edges[edges < first.stop][-1]
    assert first.stop - last == pytest.approx(0.25 * PERIOD, abs=1e-15)
    assert first_missing == pytest.approx(last + PERIOD, abs=1e-15)
    assert ((first.back - 100e-9) / PERIOD) % 1 == pytest.approx(0.5, abs=1e-9)
    assert first.back - first.stop >= 1e-6

    # Second stop on the returned grid, whose period is 0.3 % short
    fast = PERIOD / 1.003
    last = edges[edges < second.stop][-1]
    assert second.stop == pytest.approx(second_missing, abs=1e-15)
    assert second_missing - last == pytest.approx(fast, rel=1e-9)
    assert ((second.back - first.back) / fast) % 1 == pytest.approx(0.75, abs=1e-9)


def test_dropped_edge_leaves_one_gap():
    drop = 100e-9 + 50 * PERIOD
    edges = schedule.reference_edges(100e-9, 1e-6, PERIOD, dropped=[drop])
    gaps = np.diff(edges)
    assert np.sum(gaps > 1.5 * PERIOD) == 1
    assert gaps.max() == pytest.approx(2 * PERIOD)
    with pytest.raises(ValueError):
        schedule.reference_edges(100e-9, 1e-6, PERIOD, dropped=[drop + 0.5 * PERIOD])


def test_stop_high_and_stop_low_levels():
    high = schedule.Interruption(stop=100e-9 + 10 * PERIOD + 0.25 * PERIOD, back=1e-6)
    low = schedule.Interruption(stop=100e-9 + 10 * PERIOD + 0.75 * PERIOD, back=1e-6)
    for interruption, level in ((high, 1), (low, 0)):
        edges = schedule.reference_edges(100e-9, 2e-6, PERIOD, [interruption])
        transitions = schedule.clock_transitions(edges, PERIOD, [interruption])
        middle = 0.5 * (interruption.stop + interruption.back)
        held = [value for moment, value in transitions if moment < middle][-1]
        print(f"stop at {interruption.stop * 1e9:.1f} ns holds the clock at {held}")
        assert held == level
        levels = [value for _, value in transitions]
        assert all(a != b for a, b in zip(levels, levels[1:]))


def test_lor_delay_in_periods():
    assert schedule.delay_in_periods(1e-6, 1e-6 + 12e-9, PERIOD) == pytest.approx(1.5)
    assert schedule.delay_in_periods(1e-6, 1e-6 - 8e-9, PERIOD) == pytest.approx(-1.0)
    assert np.isnan(schedule.delay_in_periods(1e-6, None, PERIOD))
    assert schedule.first_at_or_after([3.0, 1.0, 2.0], 1.5) == 2.0
    assert schedule.first_at_or_after([1.0], 1.5) is None


def test_vco_frequency_from_edges_and_ratios():
    ratios = np.array([25, 26, 25, 26])
    rises = np.concatenate([[0.0], np.cumsum(ratios / 3.2e9)])
    assert schedule.mean_vco_frequency(rises, ratios) == pytest.approx(3.2e9)
    with pytest.raises(ValueError):
        schedule.mean_vco_frequency(rises, ratios[:-1])


def test_search_decisions_follow_the_measured_side():
    frequencies = 3.2e9 * (1 + 0.01 * (np.arange(32) - 16))
    target = frequencies[12] - 0.45 * (frequencies[12] - frequencies[13])
    right = [(16, 0, 300), (8, 300, 300), (12, 600, 300), (14, 900, 300), (13, 1200, 300),
             (12, 1500, 1100), (13, 2600, 1100)]
    decisions = schedule.search_decisions(right, lambda band: frequencies[band], target)
    print(decisions)
    assert [side for _, _, side, _ in decisions] == ["fast", "slow", "slow", "fast", "fast", "slow"]
    assert all(ok for *_, ok in decisions)

    # A search that walks the wrong way after band 16 is caught
    wrong = [(16, 0, 300), (24, 300, 300)]
    assert not schedule.search_decisions(wrong, lambda band: frequencies[band], target)[0][3]

    # Short runs were never measured
    short = [(0, 0, 20), (16, 20, 300), (8, 320, 300)]
    assert len(schedule.search_decisions(short, lambda band: frequencies[band], target)) == 1

    # A band within one count of its window is not judged, and the refinement counts finer
    close = frequencies[12] * (1 - 0.5 / 256)
    near = [(12, 0, 300), (16, 300, 300)]
    assert schedule.search_decisions(near, lambda band: frequencies[band], close)[0][3] is None
    refined = [(12, 0, 1100), (16, 1100, 1100)]
    assert schedule.search_decisions(refined, lambda band: frequencies[band], close)[0][3] is False


def test_band_tables_place_the_target_above_band_16():
    import harness

    target = harness.CENTRE_WORD / PERIOD
    typical = harness.typical_parameters()
    for factor in (0.94, 1.06):
        frequencies = harness.preset_frequencies(harness.band_table_for(typical, factor, target))
        print(f"factor {factor}: band 16 at {frequencies[16] / target:.4f} of the target")
        assert frequencies[16] == pytest.approx(factor * target, rel=1e-12)
        assert np.all(np.diff(frequencies) > 0)
    for fraction in (0.1, 0.9):
        frequencies = harness.preset_frequencies(harness.band_table_between(typical, fraction, target))
        placed = (target - frequencies[16]) / (frequencies[17] - frequencies[16])
        nearest = int(np.argmin(np.abs(frequencies - target)))
        print(f"fraction {fraction}: target at {placed:.4f} of the step above band 16, "
              f"nearest band {nearest}")
        assert placed == pytest.approx(fraction, rel=1e-9)
        assert nearest == (16 if fraction < 0.5 else 17)


def test_nearest_band_in_both_orders():
    frequencies = np.array([3.30e9, 3.28e9, 3.26e9, 3.24e9])
    target = 3.262e9
    assert schedule.nearest_band_error(frequencies, 2, target, 1e6) <= 0
    assert schedule.nearest_band_error(frequencies, 1, target, 1e6) > 0
    reversed_frequencies = frequencies[::-1]
    assert schedule.nearest_band_error(reversed_frequencies, 1, target, 1e6) <= 0
    assert schedule.nearest_band_error(reversed_frequencies, 2, target, 1e6) > 0


def test_window_means_refuse_short_records():
    assert np.allclose(schedule.window_means([1, 3, 5, 7, 9], 2), [2, 6])
    with pytest.raises(ValueError):
        schedule.window_means([1], 2)


def good_results():
    return {"cases": [
        {"name": "one", "checks": [{"name": "a", "passed": True, "detail": ""}]},
        {"name": "two", "checks": [{"name": "b", "passed": False, "detail": "late"},
                                   {"name": "c", "passed": True, "detail": ""}]},
    ]}


def test_results_count_failed_checks(tmp_path, capsys):
    path = tmp_path / "results.json"
    path.write_text(json.dumps(good_results()))
    failures = logic.report(logic.read_results(path))
    printed = capsys.readouterr().out
    print(printed)
    assert failures == 1
    assert "failures = 1" in printed and "cases = 2" in printed


@pytest.mark.parametrize("text", [
    None,
    "",
    "{\"cases\": [",
    "{\"cases\": []}",
    "{\"cases\": [{\"name\": \"one\", \"checks\": []}]}",
    "{\"cases\": [{\"name\": \"one\", \"checks\": [{\"name\": \"a\", \"passed\": \"yes\"}]}]}",
    "[1, 2]",
])
def test_missing_or_garbled_results_refused(tmp_path, text):
    path = tmp_path / "results.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ValueError):
        logic.read_results(path)


def test_bench_fails_without_its_results(tmp_path, monkeypatch):
    """benches/logic.py exits non-zero when the cocotb run leaves no results."""
    script = f"""
import sys
sys.path.insert(0, {str(ROOT / 'benches')!r})
import logic
logic.run_bench = lambda work: ["lock_with_spread"]
logic.main()
"""
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.environ["PATH"]})
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "missing" in run.stdout


def run_stubbed_bench(tmp_path, tests, results):
    """Run benches/logic.py with the cocotb run replaced by one that writes `results`."""
    script = f"""
import json, sys
from pathlib import Path
sys.path.insert(0, {str(ROOT / 'benches')!r})
import logic

def run_bench(work):
    Path(work, logic.RESULTS_NAME).write_text({results!r})
    return {tests!r}

logic.run_bench = run_bench
logic.main()
"""
    return subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": os.environ["PATH"]})


def test_bench_prints_its_figures(tmp_path):
    run = run_stubbed_bench(tmp_path, ["one", "two"], json.dumps(good_results()))
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert "failures = 1\n" in run.stdout and "cases = 2\n" in run.stdout


def test_bench_fails_when_a_case_went_unrecorded(tmp_path):
    run = run_stubbed_bench(tmp_path, ["one", "two", "three"], json.dumps(good_results()))
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "failures =" not in run.stdout


def test_bench_fails_on_garbled_results(tmp_path):
    run = run_stubbed_bench(tmp_path, ["one"], "{\"cases\": [{\"name\": ")
    print(run.stdout + run.stderr)
    assert run.returncode != 0
