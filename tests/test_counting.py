"""Divider count tests"""

import numpy as np
import pytest

from spreadclock import counting
from spreadclock.spur import mash11, word_fraction

T_VCO = 1 / 3.2e9


def divided(ratios, delay=0.4e-9):
    """Return VCO edges and the divider edges that follow each count."""
    total = int(np.sum(ratios))
    vco = T_VCO * np.arange(total + 40)
    index = np.concatenate(([0], np.cumsum(ratios))) + 5
    return vco, vco[index] + delay


def test_counts_match_mash_ratios():
    ratios, _ = mash11(word_fraction(25.5371), 200)
    vco, div = divided(ratios)
    print(f"{ratios.size} periods, ratios {sorted(set(ratios.tolist()))}")
    assert np.array_equal(counting.edge_counts(vco, div), ratios)
    assert counting.count_errors(vco, div, ratios) == 0


@pytest.mark.parametrize("delay_periods", [0.0, 1.0, 0.5, 2.98])
def test_delay_near_whole_periods_counts_right(delay_periods):
    # a divider delay on a VCO edge, wandering by 2 ps either way
    ratios, _ = mash11(word_fraction(25.6), 100)
    vco, div = divided(ratios, delay=delay_periods * T_VCO)
    wander = np.where(np.arange(div.size) % 2, 2e-12, -2e-12)
    counts = counting.edge_counts(vco, div + wander)
    print(f"delay {delay_periods} VCO periods: {np.count_nonzero(counts != ratios)} miscounts")
    assert np.array_equal(counts, ratios)


def test_each_miscount_is_caught():
    ratios, _ = mash11(word_fraction(25.5371), 200)
    vco, div = divided(ratios)
    wrong = ratios.copy()
    wrong[[7, 50, 51]] += [1, -1, 1]
    assert counting.count_errors(vco, div, wrong) == 3


def test_swallowed_vco_edge_is_caught():
    ratios = np.full(50, 25)
    vco, div = divided(ratios)
    vco = np.delete(vco, 300)
    assert counting.count_errors(vco, div, ratios) == 1


def test_ratios_shifted_by_one_period_are_caught():
    ratios, _ = mash11(word_fraction(25.5371), 200)
    vco, div = divided(ratios)
    shifted = np.roll(ratios, 1)
    errors = counting.count_errors(vco, div, shifted)
    print(f"ratios one period late: {errors} errors")
    assert errors > 50


@pytest.mark.parametrize("garble", ["short", "long", "uncovered", "fraction", "nan"])
def test_garbled_input_raises(garble):
    ratios = np.full(20, 25)
    vco, div = divided(ratios)
    if garble == "short":
        ratios = ratios[:-1]
    elif garble == "long":
        ratios = np.append(ratios, 25)
    elif garble == "uncovered":
        vco = vco[vco < div[-2]]
    elif garble == "fraction":
        ratios = ratios + 0.5
    else:
        vco = vco.copy()
        vco[40] = np.nan
    with pytest.raises(ValueError):
        counting.count_errors(vco, div, ratios)
