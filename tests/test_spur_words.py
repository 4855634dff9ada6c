"""Fractional words of the spur sweep"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dtc_table  # noqa: E402

# Gains in codes a VCO period from the dtc bench at slow, tt and fast
GAINS = [37.4, 58.9, 99.2]


def rounding_points(gain):
    """Return the words where alpha times the whole gain is an integer."""
    whole = math.floor(gain)
    low = math.ceil(whole * (dtc_table.WORD_MIN - 25))
    high = math.floor(whole * (dtc_table.WORD_MAX - 25))
    return [25 + k / whole for k in range(low, high + 1)]


@pytest.mark.parametrize("gain", GAINS)
def test_sweep_holds_every_rounding_point(gain):
    words = np.array(dtc_table.spur_words(gain))
    points = rounding_points(gain)
    print(f"gain {gain}: {len(words)} words, {len(points)} rounding points")
    assert len(points) >= 4
    for point in points:
        nearest = np.min(np.abs(words - point))
        assert nearest < 5e-4, f"no word within 5e-4 of the rounding point {point:.6f}"


@pytest.mark.parametrize("gain", GAINS)
def test_sweep_stays_in_the_word_range(gain):
    words = dtc_table.spur_words(gain)
    assert min(words) >= dtc_table.WORD_MIN and max(words) <= dtc_table.WORD_MAX
    assert list(words) == sorted(set(words))


def test_uniform_grid_alone_misses_rounding_points():
    grid = np.linspace(dtc_table.WORD_MIN, dtc_table.WORD_MAX, 48)
    missed = [point for point in rounding_points(58.9) if np.min(np.abs(grid - point)) >= 5e-4]
    print(f"uniform grid misses {len(missed)} rounding points")
    assert missed
