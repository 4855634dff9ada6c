"""Loop bench helper tests"""

import json
import re
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from spreadclock import edges, pfd, settling, waveform  # noqa: E402

CASES = sorted((ROOT / "tests/cases").glob("loop_*.json"))


def test_fraction_of_the_words():
    print(f"25.6 gives {loop.fraction_of(25.6):#x}, 25.472 gives {loop.fraction_of(25.472):#x}")
    assert loop.fraction_of(25.6) == 0x99999A
    assert loop.fraction_of(25.472) == 0x78D4FE


@pytest.mark.parametrize("delay", [-8.1e-9, -1e-9, 0.0, 0.1e-9, 0.3e-9, 7.9e-9, 17e-9])
def test_reference_lands_in_the_first_period(delay):
    placed = loop.place_reference(delay)
    print(f"{delay * 1e9:.2f} ns placed at {placed * 1e9:.4f} ns")
    assert 0.2e-9 <= placed < 0.2e-9 + loop.T_REF
    shift = (placed - delay) / loop.T_REF
    assert shift == pytest.approx(round(shift), abs=1e-9)


def flop_delays(lines):
    return [float(value) for value in re.findall(r"clk_delay=([-+0-9.e]+)", " ".join(lines))]


@pytest.mark.parametrize("order", [1, -1])
def test_divider_model_keeps_ratios_together_across_a_vco_edge(order):
    period = 1 / 3.2e9
    delays = dict(zip(range(24, 28), [-2e-12, 1e-12, -1e-12, 2e-12][::order]))
    values = flop_delays(loop.divider_model(delays, period))
    print("flop delays " + " ".join(f"{value * 1e12:.1f}" for value in values) + " ps")
    assert len(values) == 4
    assert np.ptp(values) == pytest.approx(4e-12, abs=1e-15)
    assert min(values) > 0


def test_divider_model_keeps_each_ratio_delay():
    delays = {24: 80e-12, 25: 84e-12, 26: 81e-12, 27: 90e-12}
    values = flop_delays(loop.divider_model(delays, 1 / 3.2e9))
    assert values == pytest.approx([80e-12, 84e-12, 81e-12, 90e-12], abs=1e-15)


@pytest.mark.parametrize("path", CASES, ids=[path.stem for path in CASES])
def test_project_cases_read(path):
    case = loop.read_case(path)
    print(f"{path.name}: {case}")
    assert abs(case["start_error_ps"]) >= 300


def test_cases_cover_both_signs_and_both_words():
    cases = [loop.read_case(path) for path in CASES] + [loop.SETTLING_CASE]
    assert {np.sign(case["start_error_ps"]) for case in cases} == {-1, 1}
    assert {case["word"] for case in cases} == {25.6, 25.472}


@pytest.mark.parametrize("garble", ["missing", "extra", "small"])
def test_garbled_case_fails(tmp_path, garble):
    case = dict(loop.SETTLING_CASE)
    if garble == "missing":
        del case["step_word"]
    elif garble == "extra":
        case["cycles"] = 100
    else:
        case["start_error_ps"] = 250.0
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(SystemExit):
        loop.read_case(path)


def test_lock_voltage_interpolates_the_measured_points():
    corner = types.SimpleNamespace(vdd=1.2)
    upper = loop.fit_band(corner, 12, [3.16e9, 3.19e9, 3.25e9])
    lower = loop.fit_band(corner, 12, [3.17e9, 3.21e9, 3.25e9])
    print(f"lock at {upper['vlock']:.4f} V and {lower['vlock']:.4f} V")

    # 3.2 GHz on the upper segment, then on the lower one
    assert upper["vlock"] == pytest.approx(0.6 + 0.3 * 0.01 / 0.06, abs=1e-9)
    assert lower["vlock"] == pytest.approx(0.3 + 0.3 * 0.03 / 0.04, abs=1e-9)
    assert upper["kvco"] == pytest.approx(0.09e9 / 0.6)


@pytest.mark.parametrize("table", [[3.25e9, 3.2e9, 3.15e9], [3.1e9, 3.15e9, 3.19e9], [3.21e9, 3.22e9, 3.3e9]],
                         ids=["falling", "below", "above"])
def test_lock_voltage_refuses_a_band_that_misses(table):
    with pytest.raises(SystemExit):
        loop.fit_band(types.SimpleNamespace(vdd=1.2), 12, table)


def test_sign_off_case_adds_the_tails():
    from spreadclock.loop import Loop
    from spreadclock.settling import slow_tail

    case = loop.SETTLING_CASE
    step = case["step_word"] - case["word"]
    phase, word = slow_tail(Loop(n=case["word"]), case["start_error_ps"] * 1e-12, step)
    print(f"sign-off case tails {phase * 1e12:.0f} and {word * 1e12:.0f} ps")
    assert phase * word > 0
    assert abs(case["start_error_ps"]) >= 300
    assert abs(step) == pytest.approx((loop.SPREAD[1] - loop.SPREAD[0]) / 4)


@pytest.mark.parametrize("garble", ["word_low", "step_high", "no_step"])
def test_case_outside_the_spread_fails(tmp_path, garble):
    case = dict(loop.SETTLING_CASE)
    if garble == "word_low":
        case["word"] = 25.4
    elif garble == "step_high":
        case["step_word"] = 25.65
    else:
        case["step_word"] = case["word"]
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    with pytest.raises(SystemExit):
        loop.read_case(path)


def test_complete_cycles_drop_a_reference_edge_without_its_divider_edge():
    ref = np.array([10e-9, 18e-9, 26e-9, 34e-9])
    div = np.array([10.02e-9, 17.99e-9, 26.01e-9])
    kept = loop.complete_cycles(ref, div)
    assert kept.tolist() == ref[:3].tolist()
    assert loop.complete_cycles(ref[:3], div).tolist() == ref[:3].tolist()
    assert loop.complete_cycles(ref, np.array([])).size == 0


def test_settled_uses_the_lock_row_and_the_drift():
    flat = np.full(20, 29e-12)
    assert loop.settled(flat) == 16
    assert loop.settled(np.full(20, 31e-12)) is None
    assert loop.settled(0.25e-12 * np.arange(40)) is None


def run_hold_check(tmp_path, lag, slip, cap):
    """Run the bench's hold check on ideal edges: the divider lags by lag and slips by slip a cycle."""
    corner = types.SimpleNamespace(vdd=1.2)
    start = loop.RELEASE + 1e-9
    deck = ["Hold check on ideal edges",
            ".subckt edges",
            f"vref ref_d 0 pulse(0 1.2 {start:.6e} 20p 20p 3.9n {loop.T_REF:.6e})",
            f"vdiv div_d 0 pulse(0 1.2 {start + lag:.6e} 20p 20p 3.9n {loop.T_REF + slip:.6e})",
            "rref ref_d 0 1k", "rdiv div_d 0 1k",
            ".ends",
            "xdet edges",
            f".tran 10p {loop.RELEASE + (cap + 0.5) * loop.T_REF:.6e} 0 10p",
            ".control"] + loop.hold_check(corner, cap) + [
            "wrdata edges.txt v(xdet.ref_d) v(xdet.div_d)", ".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert "settling check failed" not in result.stdout
    data = waveform.read_wrdata(tmp_path / "edges.txt")
    ref = edges.crossings(data.time, data.values[0], 0.6, rising=True)
    div = edges.crossings(data.time, data.values[1], 0.6, rising=True)
    ref = loop.complete_cycles(ref[ref > loop.RELEASE], div)
    errors = pfd.time_error(ref, div)
    print(f"lag {lag * 1e12:.0f} ps, slip {slip * 1e12:.2f} ps: stopped after {errors.size} cycles")
    return errors


@pytest.mark.parametrize("lag", [20e-12, -20e-12])
def test_hold_check_stops_on_the_first_window_that_holds(tmp_path, lag):
    errors = run_hold_check(tmp_path, lag, 0.0, 30)
    assert errors.size == loop.LOCK_WINDOW
    assert loop.settled(errors) == loop.LOCK_WINDOW


@pytest.mark.parametrize("lag, slip", [(35e-12, 0.0), (-35e-12, 0.0), (-10e-12, 0.25e-12), (10e-12, -0.25e-12)],
                         ids=["over", "under", "rising", "falling"])
def test_hold_check_runs_to_the_cap_when_no_window_holds(tmp_path, lag, slip):
    errors = run_hold_check(tmp_path, lag, slip, 24)
    assert errors.size == 24
    assert loop.settled(errors) is None


def test_hold_check_passes_a_slow_slip(tmp_path):
    # 0.15 ps a cycle drifts 2.25 ps across the window, under the 3 ps limit
    errors = run_hold_check(tmp_path, -10e-12, 0.15e-12, 24)
    assert errors.size == loop.LOCK_WINDOW
    assert settling.window_drift(errors) == pytest.approx(2.25e-12, rel=0.05)


def test_hold_check_fails_without_divider_edges(tmp_path):
    corner = types.SimpleNamespace(vdd=1.2)
    deck = ["Hold check without divider edges", ".subckt edges",
            f"vref ref_d 0 pulse(0 1.2 {loop.RELEASE + 1e-9:.6e} 20p 20p 3.9n {loop.T_REF:.6e})",
            "vdiv div_d 0 0", "rref ref_d 0 1k", "rdiv div_d 0 1k", ".ends", "xdet edges",
            f".tran 10p {loop.RELEASE + 20.5 * loop.T_REF:.6e} 0 10p",
            ".control"] + loop.hold_check(corner, 20) + [".endc", ".end"]
    (tmp_path / "check.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-300:])
    assert result.returncode != 0
    assert "settling check failed: no edge pair" in result.stdout


def test_sign_off_case_file_is_the_bench_case():
    assert loop.read_case(ROOT / "tests/cases/loop_settling_signoff.json") == loop.SETTLING_CASE
