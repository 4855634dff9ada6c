"""DTC pair delay table tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dtc_table  # noqa: E402

VDD = 1.2
PERIOD = 8e-9
START = 5e-9
EDGE = 20e-12
HIGH = 3e-9


def pulses(time, spans):
    """Return a sum of trapezoid pulses, one for each (rise, fall) pair."""
    value = np.zeros_like(time)
    for rise, fall in spans:
        value += VDD * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))
    return value


def output_spans(edges, delays, extra=(), drop=()):
    """Return the output pulses, split at 2.5 ns in the periods listed in extra."""
    spans = []
    for i, (edge, delay) in enumerate(zip(edges, delays)):
        if i in drop:
            continue
        if i in extra:
            spans += [(edge + delay, edge + 2.4e-9), (edge + 2.6e-9, edge + delay + HIGH)]
        else:
            spans.append((edge + delay, edge + delay + HIGH))
    return spans


def write_sweep(path, delay_ref, delay_div, current=-1e-4, header=None, drop=(), extra_ref=(),
                extra_div=(), periods=dtc_table.PERIODS):
    """Write a wrdata file whose edges come out after the given delays, one a period."""
    edges = START + PERIOD * np.arange(periods)
    spans_in = [(edge, edge + PERIOD / 2) for edge in edges]
    spans_ref = output_spans(edges, delay_ref, extra_ref, drop)
    spans_div = output_spans(edges, delay_div, extra_div)
    corners = np.array([t for spans in (spans_in, spans_ref, spans_div) for span in spans for t in span])
    time = np.unique(np.concatenate([
        np.linspace(0, edges[-1] + PERIOD, 20001), corners, corners + EDGE]))
    columns = [time, pulses(time, spans_in), pulses(time, spans_ref),
               pulses(time, spans_in), pulses(time, spans_div), np.full_like(time, current)]
    names = header or ["time", *dtc_table.VECTORS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def linear_pair(step_ref=3e-12, step_div=2e-12, offset=300e-12):
    """Return both paths' delays over the sweep and the step periods."""
    codes = np.concatenate([np.arange(dtc_table.CODES), dtc_table.STEP_CODES])
    return offset + step_ref * codes, offset + step_div * (255 - codes)


def test_known_delays(tmp_path):
    print("checking a sweep of known linear delays")
    delay_ref, delay_div = linear_pair()
    write_sweep(tmp_path / "wave.txt", delay_ref, delay_div)
    table = dtc_table.from_wrdata(tmp_path / "wave.txt", VDD)
    assert np.allclose(table.delay_ref_s, delay_ref[:dtc_table.CODES], atol=0.05e-12)
    assert np.allclose(table.delay_div_s, delay_div[:dtc_table.CODES], atol=0.05e-12)
    result = dtc_table.figures(table)
    assert result["range_ps"] == pytest.approx(255 * 5.0, abs=0.1)
    assert result["step_ps"] == pytest.approx(5.0, abs=1e-3)
    assert result["gain"] == pytest.approx(62.5, rel=1e-3)
    assert result["inl_peak_ps"] < 0.05
    assert result["power_mw"] == pytest.approx(0.12, rel=1e-3)


def test_swapped_paths_fail(tmp_path):
    print("checking that swapped paths give a falling table")
    delay_ref, delay_div = linear_pair()
    write_sweep(tmp_path / "wave.txt", delay_div, delay_ref)
    table = dtc_table.from_wrdata(tmp_path / "wave.txt", VDD)
    with pytest.raises(ValueError):
        dtc_table.figures(table)


def test_cubic_error():
    print("checking the INL and cubic figures on a known cubic")
    codes = np.arange(dtc_table.CODES)
    centred = (codes - 128) / 128
    peak = 2e-12
    cubic = peak * math.sqrt(27 / 4) * (centred**3 - centred / 3)
    table = dtc_table.DelayTable(4e-12 * codes + cubic, np.zeros(256), 1e-4)
    result = dtc_table.figures(table)
    assert result["cubic_peak_ps"] == pytest.approx(2.0, rel=0.02)
    assert result["inl_peak_ps"] > 1.0


def test_missing_edge_fails(tmp_path):
    print("checking that a lost output edge fails, in the sweep and in the steps")
    delay_ref, delay_div = linear_pair()
    for period in (17, dtc_table.PERIODS - 1):
        write_sweep(tmp_path / "wave.txt", delay_ref, delay_div, drop=(period,))
        with pytest.raises(ValueError, match=f"first at period {period}"):
            dtc_table.from_wrdata(tmp_path / "wave.txt", VDD)


def test_missing_steps_fail(tmp_path):
    print("checking that a run without the step periods fails")
    delay_ref, delay_div = linear_pair()
    write_sweep(tmp_path / "wave.txt", delay_ref, delay_div, periods=dtc_table.CODES)
    with pytest.raises(ValueError, match="input edges"):
        dtc_table.read_run(tmp_path / "wave.txt", VDD)


def test_gain_from_known_step():
    print("checking the gain of tables with a known step, and that a doubled gain is caught")
    codes = np.arange(dtc_table.CODES)
    for step, gain in ((5e-12, 62.5), (2.5e-12, 125.0), (6.25e-12, 50.0)):
        table = dtc_table.DelayTable(400e-12 + 0.5 * step * codes, 400e-12 - 0.5 * step * codes, 1e-4)
        result = dtc_table.figures(table)
        print(f"  step {step * 1e12:.2f} ps: gain {result['gain']:.3f} codes a VCO period")
        assert result["gain"] == pytest.approx(gain, rel=1e-6)
        assert result["step_ps"] == pytest.approx(step * 1e12, rel=1e-6)
        assert result["gain"] != pytest.approx(2 * gain, rel=0.2)
        assert result["gain"] != pytest.approx(gain / 2, rel=0.2)


def test_extra_edges_counted(tmp_path):
    print("checking extra edges on both paths, in the sweep and in the steps")
    delay_ref, delay_div = linear_pair()
    write_sweep(tmp_path / "wave.txt", delay_ref, delay_div,
                extra_ref=(dtc_table.CODES + 3,), extra_div=(40, dtc_table.CODES + 5))
    table, steps = dtc_table.read_run(tmp_path / "wave.txt", VDD)
    assert np.flatnonzero(steps.extra_ref).tolist() == [dtc_table.CODES + 3]
    assert np.flatnonzero(steps.extra_div).tolist() == [40, dtc_table.CODES + 5]
    result = dtc_table.step_figures(table, steps)
    assert result["extra_edges"] == 3
    assert result["step_error_ps"] < 0.05

    print("checking a clean run counts none")
    write_sweep(tmp_path / "clean.txt", delay_ref, delay_div)
    assert dtc_table.step_figures(*dtc_table.read_run(tmp_path / "clean.txt", VDD))["extra_edges"] == 0


def test_stale_step_code_found(tmp_path):
    print("checking that a step period on the wrong code fails")
    for period, late in ((4, 3e-12), (7, -5e-12)):
        delay_ref, delay_div = linear_pair()
        delay_ref[dtc_table.CODES + period] += late
        write_sweep(tmp_path / "wave.txt", delay_ref, delay_div)
        with pytest.raises(ValueError, match=f"step period {dtc_table.CODES + period} "):
            dtc_table.step_figures(*dtc_table.read_run(tmp_path / "wave.txt", VDD))


def test_step_error_within_half_a_step(tmp_path):
    print("checking the worst delay error of step periods inside half a step, in both orders")
    for small, large in ((2, 6), (6, 2)):
        delay_ref, delay_div = linear_pair()
        delay_ref[dtc_table.CODES + small] += 1.0e-12
        delay_div[dtc_table.CODES + large] += 2.2e-12
        write_sweep(tmp_path / "wave.txt", delay_ref, delay_div)
        result = dtc_table.step_figures(*dtc_table.read_run(tmp_path / "wave.txt", VDD))
        assert result["step_error_ps"] == pytest.approx(2.2, abs=0.05)
        assert result["step_worst_period"] == dtc_table.CODES + large
        assert result["extra_edges"] == 0


def test_garbled_inputs_fail(tmp_path):
    print("checking missing, renamed and NaN sweeps")
    with pytest.raises(FileNotFoundError):
        dtc_table.from_wrdata(tmp_path / "none.txt", VDD)

    delay_ref, delay_div = linear_pair()
    renamed = ["time", "v(a)", "v(b)", "v(c)", "v(d)", "i(e)"]
    write_sweep(tmp_path / "renamed.txt", delay_ref, delay_div, header=renamed)
    with pytest.raises(ValueError, match="header"):
        dtc_table.from_wrdata(tmp_path / "renamed.txt", VDD)

    write_sweep(tmp_path / "nan.txt", delay_ref, delay_div)
    text = (tmp_path / "nan.txt").read_text().splitlines()
    text[100] = text[100].replace(text[100].split()[2], "nan", 1)
    (tmp_path / "nan.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError, match="NaN"):
        dtc_table.from_wrdata(tmp_path / "nan.txt", VDD)


def test_table_file_round_trip(tmp_path):
    print("checking the written table reads back")
    delay_ref, delay_div = (delay[:dtc_table.CODES] for delay in linear_pair())
    table = dtc_table.DelayTable(delay_ref, delay_div, 1e-4)
    dtc_table.write_csv(table, tmp_path / "table.csv")
    back = dtc_table.read_csv(tmp_path / "table.csv")
    assert np.allclose(back.delay_ref_s, delay_ref, rtol=1e-6)
    assert np.allclose(back.delay_div_s, delay_div, rtol=1e-6)
