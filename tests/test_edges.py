"""Waveform reader and edge tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from spreadclock import edges
from spreadclock.waveform import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_read_pairs():
    wave = read_wrdata(CASES / "wrdata_pairs.txt")
    print(f"{len(wave)} vectors, {wave.time.size} samples")
    assert len(wave) == 2
    assert wave.time.size == 12
    assert wave.time[3] == pytest.approx(4e-10)
    assert wave[0][3] == pytest.approx(2.51327148e-03)
    assert wave[1][3] == pytest.approx(5.65385828e-07)
    assert wave.names == ()


def test_read_named_and_single_scale():
    named = read_wrdata(CASES / "wrdata_named.txt")
    single = read_wrdata(CASES / "wrdata_single.txt")
    for wave in (named, single):
        assert wave.names == ("v(a)", "v(b)")
        assert wave["v(b)"][4] == pytest.approx(2.07281790e-06)
        assert wave["v(a)"][-1] == pytest.approx(2.65690728e-01)
    with pytest.raises(KeyError):
        named["v(c)"]


@pytest.mark.parametrize("case", [
    "wrdata_missing.txt", "wrdata_empty.txt", "wrdata_ragged.txt", "wrdata_nan.txt",
    "wrdata_time_goes_back.txt", "wrdata_time_differs.txt", "wrdata_text.txt"])
def test_garbled_wrdata_raises(case):
    with pytest.raises((ValueError, FileNotFoundError)):
        read_wrdata(CASES / case)


def test_repeated_time_keeps_the_later_sample():
    # ngspice writes a breakpoint's time twice; the second sample stands
    wave = read_wrdata(CASES / "wrdata_time_repeats.txt")
    assert np.all(np.diff(wave.time) > 0)
    assert wave.time.size == 8


def test_single_scale_flag_on_plain_pairs():
    # Four columns read as one scale give three vectors
    wave = read_wrdata(CASES / "wrdata_pairs.txt", single_scale=True)
    assert len(wave) == 3


def sine(frequency=1e9, count=4001, span=5e-9):
    t = np.linspace(0, span, count)
    return t, 0.6 + 0.5 * np.sin(2 * math.pi * frequency * t)


def test_rising_and_falling_crossings():
    t, v = sine()
    rising = edges.crossings(t, v, 0.6, rising=True)
    falling = edges.crossings(t, v, 0.6, rising=False)
    print(f"rising {rising[:2]}, falling {falling[:2]}")

    # A sine rises through its middle at whole periods and falls at half periods
    assert rising == pytest.approx(np.arange(1, 5) * 1e-9, abs=1e-14)
    assert falling == pytest.approx((np.arange(5) + 0.5) * 1e-9, abs=1e-14)


def test_crossing_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.2, 1.0, 0.0])
    assert edges.crossings(t, v, 0.6) == pytest.approx([1.5])
    assert edges.crossings(t, v, 0.6, rising=False) == pytest.approx([2.4])
    assert edges.crossings(t, v, 0.1) == pytest.approx([0.5])


def test_period_and_frequency():
    t, v = sine(frequency=3.2e9, count=20001, span=10e-9)
    rising = edges.crossings(t, v, 0.6)
    print(f"frequency {edges.frequency(rising) / 1e9:.6f} GHz from {rising.size} edges")
    assert edges.frequency(rising) == pytest.approx(3.2e9, rel=1e-6)
    assert edges.periods(rising) == pytest.approx(np.full(rising.size - 1, 1 / 3.2e9), rel=1e-5)


@pytest.mark.parametrize("garble", ["flat", "nan", "length", "time", "short"])
def test_garbled_trace_raises(garble):
    t, v = sine()
    if garble == "flat":
        v = np.zeros_like(v)
    elif garble == "nan":
        v[10] = np.nan
    elif garble == "length":
        v = v[:-1]
    elif garble == "time":
        t[20] = t[19]
    else:
        t, v = t[:1], v[:1]
    with pytest.raises(ValueError):
        edges.crossings(t, v, 0.6)


@pytest.mark.parametrize("train", [[1e-9], [], [1e-9, 1e-9, 2e-9], [2e-9, 1e-9], [1e-9, np.nan]])
def test_bad_edge_train_raises(train):
    with pytest.raises(ValueError):
        edges.frequency(train)
    with pytest.raises(ValueError):
        edges.periods(train)
