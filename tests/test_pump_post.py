"""Charge pump range post tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import pump_post  # noqa: E402

VOLTS = [k * 0.01 for k in range(121)]


def up_source(knee=0.9):
    return [300e-6 if v <= knee else 300e-6 * (1.2 - v) / (1.2 - knee) for v in VOLTS]


def dn_source(knee=0.2):
    return [300e-6 if v >= knee else 300e-6 * v / knee for v in VOLTS]


def write(path, volts, amps):
    path.write_text("".join(f" {v:.10e}  {a:.10e} \n" for v, a in zip(volts, amps)))


def test_known_edges():
    low, high = pump_post.output_range((VOLTS, up_source()), (VOLTS, dn_source()))
    print(f"range {low:.4f} to {high:.4f} V")
    assert low == pytest.approx(0.18, abs=1e-6)
    assert high == pytest.approx(0.93, abs=1e-6)


def test_worst_edge_in_both_orders():
    # A source that falls on both sides sets the edge it reaches first
    both = [min(a, b) for a, b in zip(up_source(0.8), dn_source(0.3))]
    low, high = pump_post.output_range((VOLTS, both), (VOLTS, dn_source()))
    assert (low, high) == pytest.approx((0.27, 0.84), abs=1e-6)
    low, high = pump_post.output_range((VOLTS, up_source()), (VOLTS, both))
    assert (low, high) == pytest.approx((0.27, 0.84), abs=1e-6)


def test_flat_current_gives_sweep_ends():
    flat = [300e-6] * len(VOLTS)
    assert pump_post.falling_edges(VOLTS, flat, 0.6) == pytest.approx([0.0, 1.2])


def test_reads_wrdata(tmp_path):
    write(tmp_path / "up.txt", VOLTS, up_source())
    volts, amps = pump_post.read_sweep(tmp_path / "up.txt")
    assert volts[-1] == pytest.approx(1.2)
    assert amps[0] == pytest.approx(300e-6)


def test_garbled_input_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" 0.0 1e-4 \n 0.01 1e-4 5 \n 0.02 1e-4 \n")
    with pytest.raises(ValueError):
        pump_post.read_sweep(path)
    write(path, VOLTS[::-1], up_source())
    with pytest.raises(ValueError):
        pump_post.read_sweep(path)
    with pytest.raises(OSError):
        pump_post.read_sweep(tmp_path / "missing.txt")


def test_dead_source_fails():
    with pytest.raises(ValueError):
        pump_post.falling_edges(VOLTS, [0.0] * len(VOLTS), 0.6)
