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


def ramp(time, starts, rise=EDGE, fall_after=3e-9):
    """Return a train of trapezoid pulses that rise at the given times."""
    value = np.zeros_like(time)
    for start in starts:
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - fall_after) / rise, 0, 1)
        value += VDD * (up - down)
    return value


def write_sweep(path, delay_ref, delay_div, current=-1e-4, header=None, drop_last=False):
    """Write a wrdata file whose edges come out after the given delays."""
    edges = START + PERIOD * np.arange(dtc_table.CODES)
    marks = np.concatenate([edges, edges + delay_ref, edges + delay_div])
    time = np.unique(np.concatenate([
        np.linspace(0, edges[-1] + PERIOD, 20001),
        marks, marks + EDGE, marks + 3e-9, marks + 3e-9 + EDGE]))
    outputs_ref = edges + delay_ref
    if drop_last:
        outputs_ref = outputs_ref[:-1]
    columns = [time, ramp(time, edges), ramp(time, outputs_ref),
               ramp(time, edges), ramp(time, edges + delay_div), np.full_like(time, current)]
    names = header or ["time", *dtc_table.VECTORS]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.12e")


def linear_pair(step_ref=3e-12, step_div=2e-12, offset=300e-12):
    codes = np.arange(dtc_table.CODES)
    return offset + step_ref * codes, offset + step_div * (255 - codes)


def test_known_delays(tmp_path):
    print("checking a sweep of known linear delays")
    delay_ref, delay_div = linear_pair()
    write_sweep(tmp_path / "wave.txt", delay_ref, delay_div)
    table = dtc_table.from_wrdata(tmp_path / "wave.txt", VDD)
    assert np.allclose(table.delay_ref_s, delay_ref, atol=0.05e-12)
    assert np.allclose(table.delay_div_s, delay_div, atol=0.05e-12)
    result = dtc_table.figures(table)
    assert result["range_ps"] == pytest.approx(255 * 5.0, abs=0.1)
    assert result["step_ps"] == pytest.approx(5.0, abs=1e-3)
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
    print("checking that a lost output edge fails")
    delay_ref, delay_div = linear_pair()
    write_sweep(tmp_path / "wave.txt", delay_ref, delay_div, drop_last=True)
    with pytest.raises(ValueError, match="output edges"):
        dtc_table.from_wrdata(tmp_path / "wave.txt", VDD)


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
    delay_ref, delay_div = linear_pair()
    table = dtc_table.DelayTable(delay_ref, delay_div, 1e-4)
    dtc_table.write_csv(table, tmp_path / "table.csv")
    back = dtc_table.read_csv(tmp_path / "table.csv")
    assert np.allclose(back.delay_ref_s, delay_ref, rtol=1e-6)
    assert np.allclose(back.delay_div_s, delay_div, rtol=1e-6)
