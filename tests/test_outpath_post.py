"""Output path post"""
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("outpath_post", ROOT / "benches" / "outpath_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def square(period, high, cycles, step=1e-12, start=0.0):
    t = np.arange(0, cycles * period, step)
    v = np.where(((t - start) % period) < high, 1.2, 0.0)
    return t, v


def test_duty_of_known_square():
    print("duty of a 40 % square wave")
    t, v = square(312.5e-12, 125e-12, 20)
    ratio, _, _ = post.duty(t, v, 0.6, 0, t[-1])
    assert ratio == pytest.approx(0.40, abs=0.005)


def test_duty_is_not_inverted():
    print("duty of the inverted wave")
    t, v = square(312.5e-12, 125e-12, 20)
    ratio, _, _ = post.duty(t, 1.2 - v, 0.6, 0, t[-1])
    assert ratio == pytest.approx(0.60, abs=0.005)


def test_min_phase_finds_runt_in_either_order():
    print("shortest phase with a runt early and late")
    t, v = square(312.5e-12, 156e-12, 20)
    for where in (3, 15):
        runt = v.copy()
        k = (t > where * 312.5e-12 + 200e-12) & (t < where * 312.5e-12 + 240e-12)
        runt[k] = 1.2 - runt[k]
        assert post.min_phase(t, runt, 0.6) == pytest.approx(40e-12, abs=2e-12)


def test_power_sign_and_size():
    print("mean power of a constant 2 mA draw")
    t = np.linspace(0, 1e-9, 101)
    assert post.mean_power(t, np.full_like(t, -2e-3), np.full_like(t, 1.2), 0, 1e-9) == pytest.approx(2.4e-3)


def test_flat_signal_fails():
    print("a flat output must fail")
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        post.min_phase(t, np.zeros_like(t), 0.6)


def test_garbled_file_fails(tmp_path):
    print("a garbled data file must fail")
    path = tmp_path / "outpath.dat"
    path.write_text("time v(clk_out)\n0 0.1\n1e-12 nonsense\n")
    with pytest.raises(ValueError):
        post.load(str(path))
