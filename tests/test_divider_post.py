# Divider post tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "divider_post.py"
CASES = Path(__file__).resolve().parent / "cases"
spec = importlib.util.spec_from_file_location("divider_post", POST)
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

FIN = 3.2e9
TIN = 1 / FIN
VDD = 1.2


def square(time, rises, width):
    """Rail-to-rail pulses of the given width, with 20 ps ramps centred on each edge."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave += VDD * (np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - rise - width) / 20e-12 + 0.5, 0, 1))
    return wave


def toggles(time, edges):
    """A level that flips at each given time, with 20 ps ramps centred on it."""
    wave = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = VDD - level
        wave += (target - level) * np.clip((time - edge) / 20e-12 + 0.5, 0, 1)
        level = target
    return wave


def synthetic_run(ratios, high_periods=8, delay=0.37 * TIN, lag=0, shifts=None, step=FIN, frequency=FIN):
    """VCO clock, a div_out with the given ratios and the retimer's nodes, at a 50th of the period.

    The p bits are written 0.5 ns after each falling edge. With lag, they show the
    ratio of a later period. shifts moves each output edge by its own time.
    Flip-flop data change at known offsets from their clocks: 0.8 periods after
    clk2, 0.3 after clk1, 0.9 after cell 1's CML clock and 0.3 after the VCO's falling edge.
    """
    period = 1 / frequency
    start = 2 * period
    rises = start + delay + period * np.concatenate(([0], np.cumsum(ratios)))
    if shifts is not None:
        rises = rises + np.asarray(shifts)
    stop = rises[-1] + 30 * period
    time = np.arange(0, stop, period / 50)
    div_out = square(time, rises, high_periods * period)

    # p bits, MSB first
    bits = np.zeros((4, time.size))
    written = list(ratios) + [ratios[-1]] * (lag + 1)
    for k, rise in enumerate(rises):
        p = written[k + lag] - 16
        after = time >= rise + high_periods * period + 0.5e-9
        for bit, weight in enumerate((8, 4, 2, 1)):
            bits[bit][after] = VDD * ((p // weight) % 2)

    # clocks and the retimer's data
    clk1_rises = np.arange(0.5, stop / period, 2) * period
    clk2_rises = np.arange(1.0, stop / period, 4) * period
    last = toggles(time, clk2_rises[::3] + 0.8 * period)
    qa = toggles(time, clk1_rises[1::5] + 0.3 * period)
    cml_rises = clk1_rises - 0.2 * period
    cml = square(time, cml_rises, period) / VDD - 0.5
    qb = toggles(time, cml_rises[2::5] + 0.9 * period)
    vco_edges = np.arange(0, stop / period) * period
    cell_slave = toggles(time, vco_edges[3::13] + 0.8 * period)

    phase = 2 * np.pi * frequency * time
    return {
        "time": time,
        "v(div_out)": div_out,
        "v(div_p)": 0.9 + 0.15 * np.sin(phase),
        "v(div_n)": 0.9 - 0.15 * np.sin(phase),
        "i(vmmd)": np.full_like(time, -1.5e-3),
        "step": np.full_like(time, step),
        "v(p3)": bits[0],
        "v(p2)": bits[1],
        "v(p1)": bits[2],
        "v(p0)": bits[3],
        "v(xmmd.last)": last,
        "v(xmmd.clk2)": square(time, clk2_rises, 2 * period),
        "v(xmmd.clk1)": square(time, clk1_rises, period),
        "v(xmmd.xret.qa)": qa,
        "v(xmmd.xret.qb)": qb,
        "v(xmmd.xret.qb_n)": VDD - qb,
        "v(xmmd.cml_p)": 0.9 - 0.3 * cml,
        "v(xmmd.cml_n)": 0.9 + 0.3 * cml,
        "v(xmmd.xret.cs_p)": 0.9 + 0.3 * (cell_slave / VDD - 0.5),
        "v(xmmd.xret.cs_n)": 0.9 - 0.3 * (cell_slave / VDD - 0.5),
    }


def rotated(sequence, offset):
    return list(sequence[offset:]) + list(sequence[:offset])


def passing(offset=3, **options):
    ratios = rotated(post.SEQUENCE, offset) + [post.SEQUENCE[offset]]
    return post.check_run(synthetic_run(ratios, **options), VDD, settle=0)


def test_counts_known_sequence():
    print("divider post: counts, delay, high time and power of a known run")
    ratios = rotated(post.SEQUENCE, 3) + [post.SEQUENCE[3]]
    result = post.check_run(synthetic_run(ratios), VDD, settle=0)
    assert list(result["counts"]) == ratios[:len(post.SEQUENCE)]
    assert result["passed"]
    assert result["frequency"] == pytest.approx(FIN, rel=1e-4)
    assert result["power_w"] == pytest.approx(1.8e-3)
    assert result["delay_s"] == pytest.approx(0.37 * TIN, abs=0.3e-12)
    assert result["delay_pp_s"] < 0.2e-12
    assert result["high_periods"] == pytest.approx(np.full(result["high_periods"].size, 8), rel=1e-3)


def test_margins_of_each_flop():
    print("divider post: setup and hold of the four retiming flip-flops")
    margins = passing()["margins"]
    assert margins["cell 2 clock"] == pytest.approx((3.2 * TIN, 0.8 * TIN), abs=0.5e-12)
    assert margins["cell 1 clock"] == pytest.approx((1.7 * TIN, 0.3 * TIN), abs=0.5e-12)
    assert margins["cell 1 CML clock"] == pytest.approx((1.1 * TIN, 0.9 * TIN), abs=0.5e-12)
    assert margins["VCO clock"] == pytest.approx((0.7 * TIN, 0.3 * TIN), abs=0.5e-12)


def test_sampling_margins_known_and_worst():
    print("divider post: worst setup and hold, values in both orders")
    clock = np.arange(0, 10) * 100e-12
    data = np.array([130e-12, 480e-12, 730e-12])
    setup, hold = post.sampling_margins(data, clock)
    assert setup == pytest.approx(20e-12)
    assert hold == pytest.approx(30e-12)
    setup, hold = post.sampling_margins(data[::-1].copy(), clock)
    assert setup == pytest.approx(20e-12)
    assert hold == pytest.approx(30e-12)


def test_sampling_margins_without_data_fail():
    with pytest.raises(ValueError):
        post.sampling_margins(np.array([5e-9]), np.arange(0, 10) * 100e-12)


def test_ratio_dependent_delay_is_seen():
    print("divider post: a delay that follows the ratio shows in the peak-to-peak figure")
    ratios = rotated(post.SEQUENCE, 3) + [post.SEQUENCE[3]]
    shifts = [3e-12 if r == 27 else 0.0 for r in [ratios[-1]] + ratios]
    result = post.check_run(synthetic_run(ratios, shifts=shifts), VDD, settle=0)
    assert result["passed"]
    assert result["delay_pp_s"] == pytest.approx(3e-12, abs=0.3e-12)


def test_edge_delays_fold_about_the_median():
    period = 300e-12
    clock = np.arange(0, 40) * period
    outputs = np.array([10, 20, 30]) * period + np.array([298e-12, 301e-12, 299e-12])
    delays = post.edge_delays(outputs, clock, period)
    assert delays.max() - delays.min() == pytest.approx(3e-12, abs=1e-15)


def test_late_ratio_fails():
    ratios = rotated(post.SEQUENCE, 3) + [post.SEQUENCE[3]]
    assert not post.check_run(synthetic_run(ratios, lag=1), VDD, settle=0)["passed"]


def test_one_wrong_count_fails():
    ratios = rotated(post.SEQUENCE, 2) + [post.SEQUENCE[2]]
    ratios[4] += 1
    assert not post.check_run(synthetic_run(ratios), VDD, settle=0)["passed"]


def test_halved_ratios_fail():
    ratios = [r // 2 for r in post.SEQUENCE] + [12]
    assert not post.check_run(synthetic_run(ratios, high_periods=4), VDD, settle=0)["passed"]


def test_fixed_ratio_is_not_the_sequence():
    assert not post.check_run(synthetic_run([26] * 13), VDD, settle=0)["passed"]


def test_too_few_periods_fail():
    ratios = list(post.SEQUENCE[:4])
    result = post.check_run(synthetic_run(ratios), VDD, settle=0)
    assert not result["passed"]


def test_frequency_off_the_step_fails():
    print("divider post: a VCO 2 percent off its step fails")
    result = passing(frequency=FIN * 1.02)
    assert not result["passed"]
    assert "off the step" in result["reason"]


def test_high_time_is_rise_to_fall():
    run = synthetic_run([24] * 4, high_periods=5)
    highs = post.high_times(run["time"], run["v(div_out)"], VDD / 2)
    assert highs == pytest.approx(np.full(highs.size, 5 * TIN), rel=1e-3)


def test_falling_edges_are_separate():
    time = np.linspace(0, 4e-9, 4001)
    value = np.where((time > 1e-9) & (time < 3e-9), VDD, 0.0)
    rises = post.edge_times(time, value, VDD / 2, rising=True)
    falls = post.edge_times(time, value, VDD / 2, rising=False)
    both = post.edge_times(time, value, VDD / 2, rising=None)
    assert rises == pytest.approx([1e-9], abs=2e-12)
    assert falls == pytest.approx([3e-9], abs=2e-12)
    assert both == pytest.approx([1e-9, 3e-9], abs=2e-12)


def test_highest_frequency_in_both_orders():
    results = [
        {"step": 3.2e9, "passed": True},
        {"step": 3.4e9, "passed": True},
        {"step": 3.5e9, "passed": False},
        {"step": 3.6e9, "passed": True},
    ]
    assert post.highest_frequency(results) == 3.4e9
    assert post.highest_frequency(results[::-1]) == 3.4e9
    assert post.highest_frequency([{"step": 3.0e9, "passed": False}]) == 0.0


def fake_result(step, pp, setup, hold, delay=100e-12):
    return {"step": step, "passed": True, "delay_pp_s": pp, "delay_s": delay,
            "high_periods": np.array([8.0]), "power_w": 2e-3,
            "margins": {"a": (setup, 200e-12), "b": (200e-12, hold)}}


def test_summary_takes_the_worst_in_both_orders():
    print("divider post: the summary picks the worst step, whatever the order")
    results = [fake_result(3.0e9, 0.5e-12, 90e-12, 80e-12),
               fake_result(3.1e9, 1.5e-12, 40e-12, 70e-12),
               fake_result(3.2e9, 0.2e-12, 60e-12, 35e-12, delay=123e-12),
               fake_result(3.3e9, 0.1e-12, 70e-12, 90e-12),
               fake_result(3.4e9, 0.3e-12, 80e-12, 90e-12)]
    for order in (results, results[::-1]):
        figures = post.summarise(order)
        assert figures["fmax_ghz"] == pytest.approx(3.4)
        assert figures["delay_pp_ps"] == pytest.approx(1.5)
        assert figures["retime_setup_ps"] == pytest.approx(40)
        assert figures["retime_hold_ps"] == pytest.approx(35)
        assert figures["retime_margin_ps"] == pytest.approx(35)
        assert figures["delay_ps"] == pytest.approx(123)


def test_summary_needs_every_step():
    print("divider post: a missing or failing step gives no margin figure")
    results = [fake_result(f * 1e8, 0.1e-12, 90e-12, 90e-12) for f in (30, 31, 32, 34)]
    assert "retime_margin_ps" not in post.summarise(results)
    results.append(fake_result(3.3e9, 0.1e-12, 90e-12, 90e-12))
    assert "retime_margin_ps" in post.summarise(results)
    results[1] = {"step": 3.1e9, "passed": False}
    figures = post.summarise(results)
    assert "retime_margin_ps" not in figures
    assert figures["fmax_ghz"] == pytest.approx(3.0)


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
    for name in ("i(vmmd)", "v(xmmd.xret.qa)", "v(xmmd.xret.cs_n)", "step"):
        run = synthetic_run(list(post.SEQUENCE) + [24])
        del run[name]
        with pytest.raises(ValueError):
            post.check_run(run, VDD, settle=0)


def test_read_run_rejects_short_rows():
    with pytest.raises(ValueError):
        post.read_run(CASES / "divider_run_ragged.txt")


def test_main_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        post.main()
    assert stop.value.code
