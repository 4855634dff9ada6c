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


def timed(ratios, delays, high=8):
    """Return VCO edges and divider rising and falling edges with a delay for each ratio."""
    vco, div = divided(ratios, delay=0.0)
    closing = np.array([delays[ratio] for ratio in ratios])
    rises = div + np.concatenate(([np.mean(list(delays.values()))], closing))
    falls = vco[np.searchsorted(vco, div) + high] + np.concatenate(([0.1e-9], closing))
    return vco, rises, falls


@pytest.mark.parametrize("order", [1, -1])
def test_divider_timing_finds_each_ratio_delay(order):
    ratios, _ = mash11(word_fraction(25.5371), 200)
    delays = dict(zip(range(24, 28), (np.array([100, 104, 108, 112]) * 1e-12)[::order]))
    vco, rises, falls = timed(ratios, delays)
    timing = counting.divider_timing(vco, rises, falls, ratios)
    print("delays " + " ".join(f"{ratio}: {delay * 1e12:.1f}" for ratio, delay in timing["delays"].items()))
    for ratio in np.unique(ratios):
        assert timing["delays"][ratio] == pytest.approx(delays[ratio], abs=1e-15)
    assert timing["high_cycles"] == 8
    assert timing["spread"] == pytest.approx(12e-12, abs=1e-15)


def test_divider_timing_keeps_delays_together_across_a_vco_edge():
    ratios, _ = mash11(word_fraction(25.6), 60)
    delays = {24: -2e-12, 25: 1e-12, 26: -1e-12, 27: 2e-12}
    vco, rises, falls = timed(ratios, delays, high=12)
    timing = counting.divider_timing(vco, rises, falls, ratios)
    values = np.array(list(timing["delays"].values()))
    print(f"delays span {np.ptp(values) * 1e12:.2f} ps")
    assert np.ptp(values) < 5e-12
    assert timing["high_cycles"] == 12


@pytest.mark.parametrize("garble", ["ratios", "fraction", "early", "no_fall"])
def test_divider_timing_rejects_garbled(garble):
    ratios, _ = mash11(word_fraction(25.6), 20)
    vco, rises, falls = timed(ratios, {24: 1e-10, 25: 1e-10, 26: 1e-10, 27: 1e-10})
    if garble == "ratios":
        ratios = ratios[:-1]
    elif garble == "fraction":
        ratios = ratios + 0.5
    elif garble == "early":
        vco = vco[vco > rises[0]]
    else:
        falls = np.array([rises[0] - 1e-9])
    with pytest.raises(ValueError):
        counting.divider_timing(vco, rises, falls, ratios)
