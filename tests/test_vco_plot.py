"""VCO tuning table reader and fit"""

import importlib.util
import os
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("vco_plot", ROOT / "benches" / "vco_plot.py")
plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

HEADER = "band vtune frequency\n"


def tuning_table(bands=8, voltages=(0.3, 0.45, 0.6, 0.75, 0.9)):
    """Return rows of f = f0(band) + kvco(band) * (vtune - 0.3) with known coefficients."""
    rows = []
    for band in range(bands):
        f0 = 3.0e9 + 12e6 * band + 0.05e6 * band**2
        kvco = 80e6 + 0.5e6 * band
        for vtune in voltages:
            rows.append((band, vtune, f0 + kvco * (vtune - 0.3)))
    return rows


def write(path, rows, header=HEADER):
    path.write_text(header + "".join(f"{b} {v} {f:.6e}\n" for b, v, f in rows))
    return path


def test_fit_recovers_known_curves(tmp_path):
    print("fitting straight tuning curves of known offset and slope")
    band, vtune, frequency = plot.read_table(write(tmp_path / "table.txt", tuning_table()))
    codes, f0, kvco, f0_fit, kvco_fit, f0_error = plot.fit_model(band, vtune, frequency)
    assert list(codes) == list(range(8))
    assert f0[3] == pytest.approx(3.0e9 + 36e6 + 0.45e6, rel=1e-6)
    assert kvco[5] == pytest.approx(82.5e6, rel=1e-6)
    assert f0_fit == pytest.approx([0.05e6, 12e6, 3.0e9], rel=1e-4)
    assert kvco_fit == pytest.approx([0.5e6, 80e6], rel=1e-4)
    assert f0_error < 1e3


def test_rows_in_any_order_give_the_same_fit(tmp_path):
    print("fitting the same table with its rows reversed")
    rows = tuning_table()
    forward = plot.fit_model(*plot.read_table(write(tmp_path / "forward.txt", rows)))
    backward = plot.fit_model(*plot.read_table(write(tmp_path / "backward.txt", rows[::-1])))
    assert np.allclose(forward[1], backward[1])
    assert np.allclose(forward[2], backward[2])


def test_falling_curve_gives_negative_slope(tmp_path):
    print("fitting a curve that falls with vtune")
    rows = [(0, v, 3.2e9 - 50e6 * (v - 0.3)) for v in (0.3, 0.6, 0.9)]
    rows += [(1, v, 3.21e9 - 50e6 * (v - 0.3)) for v in (0.3, 0.6, 0.9)]
    rows += [(2, v, 3.22e9 - 50e6 * (v - 0.3)) for v in (0.3, 0.6, 0.9)]
    _, f0, kvco, _, _, _ = plot.fit_model(*plot.read_table(write(tmp_path / "t.txt", rows)))
    assert kvco == pytest.approx([-50e6] * 3, rel=1e-6)
    assert f0 == pytest.approx([3.2e9, 3.21e9, 3.22e9], rel=1e-9)


def test_garbled_tables_fail(tmp_path):
    print("reading tables with a wrong header, a short row, a failed point, no rows and no file")
    rows = tuning_table(bands=2)
    with pytest.raises(ValueError):
        plot.read_table(write(tmp_path / "header.txt", rows, header="band frequency vtune\n"))
    short = tmp_path / "short.txt"
    short.write_text(HEADER + "0 0.3 3.1e9\n1 0.3\n")
    with pytest.raises(ValueError):
        plot.read_table(short)
    with pytest.raises(ValueError):
        plot.read_table(write(tmp_path / "failed.txt", rows + [(2, 0.3, 0.0)]))
    with pytest.raises(ValueError):
        plot.read_table(write(tmp_path / "empty.txt", []))
    text = tmp_path / "text.txt"
    text.write_text(HEADER + "0 0.3 nothing\n")
    with pytest.raises(ValueError):
        plot.read_table(text)
    with pytest.raises(OSError):
        plot.read_table(tmp_path / "missing.txt")


def test_newest_table_of_each_corner_is_taken(tmp_path):
    print("choosing between two runs of each corner with unequal times")
    paths = {}
    for run in ("first", "second"):
        for corner in plot.CORNERS:
            folder = tmp_path / run / "spec" / "vco" / corner
            folder.mkdir(parents=True)
            paths[run, corner] = write(folder / "vco_table.txt", tuning_table(bands=2))
    os.utime(paths["first", "tt"], (1000, 1000))
    os.utime(paths["second", "tt"], (2000, 2000))
    os.utime(paths["first", "slow"], (3000, 3000))
    os.utime(paths["second", "slow"], (2000, 2000))
    found = plot.find_tables(str(tmp_path))
    assert found["tt"] == str(paths["second", "tt"])
    assert found["slow"] == str(paths["first", "slow"])
    assert set(found) == set(plot.CORNERS)
