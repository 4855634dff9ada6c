"""Bias start-up post tests"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import bias_post  # noqa: E402

TIME = [k * 0.1e-9 for k in range(10001)]
RELEASE = 20e-9


def power_down(vdd=1.2):
    return [vdd if t < RELEASE else 0.0 for t in TIME]


def rising(tau, final=50e-6):
    return [0.0 if t < RELEASE else final * (1 - math.exp(-(t - RELEASE) / tau)) for t in TIME]


def write(path, columns):
    lines = []
    for k, t in enumerate(TIME):
        lines.append("".join(f" {t:.10e}  {column[k]:.10e}" for column in columns) + " \n")
    path.write_text("".join(lines))


def test_first_order_outputs():
    expected = 20e-9 * math.log(10)
    for outputs in ([rising(20e-9), rising(10e-9)], [rising(10e-9), rising(20e-9)]):
        startup = bias_post.startup_time(TIME, power_down(), outputs, 1.2)
        print(f"start-up {startup * 1e9:.2f} ns")
        assert startup == pytest.approx(expected, abs=0.2e-9)


def test_overshoot_counts_until_back_in_band():
    # A 30 % overshoot decaying with 40 ns leaves the band until 40 ns * ln 3
    ringing = [0.0 if t < RELEASE else 50e-6 * (1 + 0.3 * math.exp(-(t - RELEASE) / 40e-9)) for t in TIME]
    startup = bias_post.startup_time(TIME, power_down(), [ringing], 1.2)
    assert startup == pytest.approx(40e-9 * math.log(3), abs=0.2e-9)


def test_reads_wrdata(tmp_path):
    path = tmp_path / "bias_start.txt"
    write(path, [power_down(), rising(20e-9), rising(10e-9)])
    time, (pd, *outputs) = bias_post.read_columns(path, 3)
    assert len(outputs) == 2
    assert bias_post.startup_time(time, pd, outputs, 1.2) == pytest.approx(20e-9 * math.log(10), abs=0.2e-9)


def test_garbled_or_failed_runs_fail(tmp_path):
    path = tmp_path / "bias_start.txt"
    write(path, [power_down(), rising(20e-9)])
    with pytest.raises(ValueError):
        bias_post.read_columns(path, 3)
    with pytest.raises(OSError):
        bias_post.read_columns(tmp_path / "missing.txt", 2)

    # Power-down that never falls, and a sink that never starts
    with pytest.raises(ValueError):
        bias_post.startup_time(TIME, [1.2] * len(TIME), [rising(20e-9)], 1.2)
    with pytest.raises(ValueError):
        bias_post.startup_time(TIME, power_down(), [[0.0] * len(TIME)], 1.2)

    # A sink still moving at the end of the run
    with pytest.raises(ValueError):
        bias_post.startup_time(TIME, power_down(), [rising(2e-6)], 1.2)
