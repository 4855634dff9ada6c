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


def holdover_wave(drop, hold_at):
    t = np.arange(0, 40e-9, 5e-12)
    vtune = np.full_like(t, 0.6)
    pulse = (t >= hold_at - 1e-9) & (t < hold_at)
    vtune[pulse] = 0.6 - drop * (t[pulse] - (hold_at - 1e-9)) / 1e-9
    after = t >= hold_at
    vtune[after] = 0.6 - drop * np.exp(-(t[after] - hold_at) / 30e-9) * 0.92 - drop * 0.08
    hold_fast = np.where(t >= hold_at, 1.2, 0.0)
    return t, vtune, hold_fast


def test_holdover_step_size():
    print("holdover step of 95 mV")
    t, vtune, hold_fast = holdover_wave(0.095, 20e-9)
    step, when = post.holdover_step(t, vtune, hold_fast, 0.6)
    assert step == pytest.approx(0.095, abs=0.002)
    assert when == pytest.approx(20e-9, abs=10e-12)


def test_holdover_step_sign():
    print("a rising vtune gives a negative step")
    t, vtune, hold_fast = holdover_wave(-0.05, 20e-9)
    step, _ = post.holdover_step(t, vtune, hold_fast, 0.6)
    assert step < 0


def test_holdover_without_hold_fails():
    print("no hold_fast edge must fail")
    t, vtune, _ = holdover_wave(0.095, 20e-9)
    with pytest.raises(ValueError):
        post.holdover_step(t, vtune, np.zeros_like(t), 0.6)


def test_edges_between_counts_window():
    print("edge count inside a window")
    t, v = square(312.5e-12, 156e-12, 40)
    assert post.edges_between(t, v, 0.6, 1e-9, 1e-9 + 10 * 312.5e-12 - 1e-12) == 20


def test_case_file_reads():
    print("reading the two-period case file")
    data = post.load(str(ROOT / "tests" / "cases" / "outpath_two_periods.dat"))
    assert post.min_phase(data["time"], data["v(clk_out)"], 0.6) == pytest.approx(125e-12, abs=0.5e-12)


def test_missing_column_fails(tmp_path):
    print("a header longer than the rows must fail")
    path = tmp_path / "outpath.dat"
    path.write_text("time v(clk_out) v(out_en)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(ValueError):
        post.load(str(path))


def bench_run(folder, tank_start=27e-9, late_edge=False, stall=False):
    period = 312.5e-12
    t = np.arange(0, 90e-9, 5e-12)
    tank = np.where(t > tank_start, 0.5 * np.sin(2 * np.pi * t / period), 0.0)
    bias_pd = np.where((t < 1e-9) | (t > 86e-9), 1.2, 0.0)
    out_en = np.where(((t > 32e-9) & (t < 33.27e-9)) | ((t > 55e-9) & (t < 83e-9)), 1.2, 0.0)
    gated = ((t >= 104 * period) & (t < 108 * period)) | ((t >= 179 * period) & (t < 269 * period))
    if late_edge:
        gated |= (t >= 280 * period) & (t < 281 * period)
    if stall:
        gated &= (t < 66e-9) | (t > 72e-9)
    clk_out = np.where(gated & ((t % period) < 0.45 * period), 1.2, 0.0)
    vtune = np.where(t < 67.1e-9, 0.6, 0.505)
    hold_fast = np.where(t >= 67.1e-9, 1.2, 0.0)
    columns = {
        "time": t, "v(clk_out)": clk_out, "v(out_en)": out_en, "v(bias_pd)": bias_pd,
        "v(vdd_out)": np.full_like(t, 1.2), "i(vdd_out)": np.full_like(t, -4.8e-3),
        "v(xout.clk)": clk_out, "v(xout.gclk)": clk_out, "v(tank_p)": 0.6 + tank / 2,
        "v(tank_n)": 0.6 - tank / 2, "v(vtune)": vtune, "v(hold_fast)": hold_fast, "v(div_clk)": clk_out,
    }
    path = folder / "outpath.dat"
    with open(path, "w") as f:
        f.write(" ".join(columns) + "\n")
        np.savetxt(f, np.column_stack(list(columns.values())), fmt="%.6e")
    return path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_whole_run_known_answer(tmp_path, monkeypatch, capsys):
    print("whole run with a 45 % clock, a 95 mV holdover step and 5.76 mW")
    bench_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    found = figures(capsys.readouterr().out)
    assert found["min_phase_ps"] == pytest.approx(0.45 * 312.5, abs=3)
    assert found["duty_pct"] == pytest.approx(45.0, abs=0.5)
    assert found["power_mw"] == pytest.approx(5.76, abs=0.01)
    assert found["vtune_step_v"] == pytest.approx(0.095, abs=0.001)


@pytest.mark.parametrize("fault, match", [
    ({"tank_start": 40e-9}, "starts after"),
    ({"late_edge": True}, "after the bias"),
    ({"stall": True}, "stopped"),
], ids=["late_oscillator", "edge_after_power_down", "stall_through_holdover"])
def test_bad_run_fails(tmp_path, monkeypatch, fault, match):
    print(f"a run with {fault} must fail with '{match}'")
    bench_run(tmp_path, **fault)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError, match=match):
        post.main()


def tank_and_clock(low, high, cycles=20, period=312.5e-12, step=1e-12):
    t = np.arange(0, cycles * period, step)
    tank = np.sin(2 * np.pi * t / period)
    clock = np.where(tank > 0, high, low)
    return t, tank, clock


def test_converter_swing_of_known_levels():
    print("converter swing of a 0.1 to 1.1 V clock")
    t, tank, clock = tank_and_clock(0.1, 1.1)
    assert post.converter_swing(t, clock, tank, 0, t[-1]) == pytest.approx(1.0, abs=1e-9)


def test_converter_swing_finds_weak_period_in_either_order():
    print("converter swing with one weak period early and late")
    period = 312.5e-12
    for where in (2, 16):
        t, tank, clock = tank_and_clock(0.0, 1.2)
        weak = (t > (where - 0.02) * period) & (t < (where + 1.02) * period)
        clock[weak] = np.where(tank[weak] > 0, 0.9, 0.4)
        assert post.converter_swing(t, clock, tank, 0, t[-1]) == pytest.approx(0.5, abs=0.01)


def test_converter_swing_of_stuck_output_is_zero():
    print("a stuck converter output gives no swing")
    t, tank, _ = tank_and_clock(0.0, 1.2)
    assert post.converter_swing(t, np.full_like(t, 1.14), tank, 0, t[-1]) == pytest.approx(0.0)


def test_converter_swing_without_tank_fails():
    print("a still tank must fail")
    t, _, clock = tank_and_clock(0.0, 1.2)
    with pytest.raises(ValueError):
        post.converter_swing(t, clock, np.zeros_like(t), 0, t[-1])
