# Divider post tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "divider_post.py"
spec = importlib.util.spec_from_file_location("divider_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

FIN = 3.2e9
TIN = 1 / FIN
VDD = 1.2


def synthetic_run(ratios, high_periods=8, delay=0.37 * TIN, edge=20e-12, lag=0):
    """Sine input and a div_out with the given ratios, sampled at a 50th of the input period.

    The p bits are written 0.5 ns after each falling edge. With lag, they show the
    ratio of a later period, as if the divider used p one period late.
    """
    start = 2 * TIN
    rises = start + delay + TIN * np.concatenate(([0], np.cumsum(ratios)))
    stop = rises[-1] + 30 * TIN
    time = np.arange(0, stop, TIN / 50)
    div_out = np.zeros_like(time)
    for rise in rises:
        fall = rise + high_periods * TIN
        ramp_up = np.clip((time - rise) / edge, 0, 1)
        ramp_down = np.clip((time - fall) / edge, 0, 1)
        div_out += VDD * (ramp_up - ramp_down)

    # p bits, MSB first
    bits = np.zeros((4, time.size))
    written = list(ratios) + [ratios[-1]] * (lag + 1)
    for k, rise in enumerate(rises):
        p = written[k + lag] - 16
        after = time >= rise + high_periods * TIN + 0.5e-9
        for bit, weight in enumerate((8, 4, 2, 1)):
            bits[bit][after] = VDD * ((p // weight) % 2)

    phase = 2 * np.pi * FIN * time
    return {
        "time": time,
        "v(div_out)": div_out,
        "v(src_p)": 0.6 + 0.5 * np.sin(phase),
        "v(src_n)": 0.6 - 0.5 * np.sin(phase),
        "i(vmmd)": np.full_like(time, -1.5e-3),
        "fin": np.full_like(time, FIN),
        "v(p3)": bits[0],
        "v(p2)": bits[1],
        "v(p1)": bits[2],
        "v(p0)": bits[3],
    }


def rotated(sequence, offset):
    return list(sequence[offset:]) + list(sequence[:offset])


def test_counts_known_sequence():
    ratios = rotated(post.SEQUENCE, 5) + [post.SEQUENCE[5]]
    result = post.check_run(synthetic_run(ratios), VDD, settle=0)
    assert list(result["counts"]) == ratios[:12]
    assert result["passed"]
    assert result["power_w"] == pytest.approx(1.8e-3)
    assert result["high_s"] == pytest.approx(np.full(result["high_s"].size, 8 * TIN), rel=1e-3)


def test_late_ratio_fails():
    ratios = rotated(post.SEQUENCE, 3) + [post.SEQUENCE[3]]
    assert not post.check_run(synthetic_run(ratios, lag=1), VDD, settle=0)["passed"]


def test_one_wrong_count_fails():
    ratios = rotated(post.SEQUENCE, 2) + [post.SEQUENCE[2]]
    ratios[6] += 1
    assert not post.check_run(synthetic_run(ratios), VDD, settle=0)["passed"]


def test_halved_ratios_fail():
    ratios = [r // 2 for r in post.SEQUENCE] + [12]
    assert not post.check_run(synthetic_run(ratios, high_periods=4), VDD, settle=0)["passed"]


def test_fixed_ratio_is_not_the_sequence():
    assert not post.check_run(synthetic_run([26] * 13), VDD, settle=0)["passed"]


def test_too_few_periods_fail():
    ratios = list(post.SEQUENCE[:6])
    assert not post.check_run(synthetic_run(ratios), VDD, settle=0)["passed"]


def test_high_time_is_rise_to_fall():
    run = synthetic_run([24] * 4, high_periods=5)
    highs = post.high_times(run["time"], run["v(div_out)"], VDD / 2)
    assert highs == pytest.approx(np.full(highs.size, 5 * TIN), rel=1e-3)


def test_falling_edges_are_separate():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 3e-9), VDD, 0.0)
    rises = post.edge_times(time, value, VDD / 2, rising=True)
    falls = post.edge_times(time, value, VDD / 2, rising=False)
    assert rises == pytest.approx([1e-9], abs=2e-12)
    assert falls == pytest.approx([3e-9], abs=2e-12)


def test_highest_frequency_in_both_orders():
    results = [
        {"frequency": 3.2e9, "passed": True},
        {"frequency": 3.4e9, "passed": True},
        {"frequency": 3.8e9, "passed": False},
        {"frequency": 4.2e9, "passed": True},
    ]
    assert post.highest_frequency(results) == 3.4e9
    assert post.highest_frequency(results[::-1]) == 3.4e9
    assert post.highest_frequency([{"frequency": 3.2e9, "passed": False}]) == 0.0


def test_garbled_waveform_fails():
    run = synthetic_run(list(post.SEQUENCE) + [24])
    run["v(div_out)"][100] = np.nan
    with pytest.raises(ValueError):
        post.check_run(run, VDD, settle=0)
    run = synthetic_run(list(post.SEQUENCE) + [24])
    run["time"][50] = run["time"][49]
    with pytest.raises(ValueError):
        post.check_run(run, VDD, settle=0)


def test_missing_column_fails():
    run = synthetic_run(list(post.SEQUENCE) + [24])
    del run["i(vmmd)"]
    with pytest.raises(ValueError):
        post.check_run(run, VDD, settle=0)


def test_read_run_rejects_short_rows(tmp_path):
    path = tmp_path / "divider_run_0"
    path.write_text("time v(div_out) fin\n0 0 3.2e9\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        post.read_run(path)
