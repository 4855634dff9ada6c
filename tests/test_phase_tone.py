"""VCO phase tone tests"""

import math

import numpy as np
import pytest

from spreadclock import closed_loop, spur

F_REF = 125e6
WORD = 25.5371
CARRIER = WORD * F_REF
EDGES = 1 << 13


def edge_train(tones, word=WORD, edges=EDGES):
    """Divider rising edges of a VCO phase-modulated by (level dBc, Hz) tones, and the ratios.

    The ratios come from MASH1-1 at the word, so the edges are spaced as in
    fractional division, and each edge is the time at which the VCO phase
    reaches the count, found by fixed-point iteration.
    """
    ratios, _ = spur.mash11(spur.word_fraction(word), edges)
    carrier = word * F_REF
    counts = np.cumsum(ratios) - ratios[0] + 3.25

    def phase(time):
        return sum(2 * 10 ** (level / 20) * np.sin(2 * math.pi * frequency * time + 0.3)
                   for level, frequency in tones)

    times = counts / carrier
    for _ in range(8):
        times = (counts - phase(times) / (2 * math.pi)) / carrier
    return times, ratios.astype(float), phase(times)


def test_phase_follows_a_known_modulation():
    # Adding the carrier term instead would leave the modulator's edge spacing
    # of up to 1.5 VCO periods in the record, and a flipped count the tone's negative
    rises, ratios, phase = edge_train([(-46.0, 0.61e6)])
    deviation = closed_loop.phase_deviation(rises, ratios, CARRIER)
    index = np.arange(phase.size)
    expected = phase - np.polyval(np.polyfit(index, phase, 1), index)
    print(f"largest difference from the applied phase {np.max(np.abs(deviation - expected)):.2e} rad")
    assert np.allclose(deviation, expected, atol=1e-7)


def test_tone_level_and_frequency():
    rises, ratios, _ = edge_train([(-46.0, 0.61e6)])
    level, frequency = closed_loop.largest_phase_tone(rises, ratios, CARRIER, F_REF)
    print(f"tone {level:.3f} dBc at {frequency / 1e6:.4f} MHz, applied -46 dBc at 0.61 MHz")
    assert level == pytest.approx(-46.0, abs=0.1)
    assert frequency == pytest.approx(0.61e6, abs=F_REF / EDGES)


def test_carrier_off_the_mean_frequency_is_a_trend():
    rises, ratios, _ = edge_train([(-46.0, 0.61e6)])
    level, _ = closed_loop.largest_phase_tone(rises, ratios, CARRIER * (1 + 1e-5), F_REF)
    print(f"carrier 10 ppm high: {level:.3f} dBc")
    assert level == pytest.approx(-46.0, abs=0.1)


@pytest.mark.parametrize("levels", [(-42.0, -50.0), (-50.0, -42.0)])
def test_two_tones_in_both_orders(levels):
    frequencies = (0.37e6, 1.13e6)
    rises, ratios, _ = edge_train(list(zip(levels, frequencies)))
    level, frequency = closed_loop.largest_phase_tone(rises, ratios, CARRIER, F_REF)
    louder = int(np.argmax(levels))
    print(f"tones {levels} dBc at {frequencies} Hz: largest {level:.3f} dBc at "
          f"{frequency / 1e6:.4f} MHz")
    assert level == pytest.approx(levels[louder], abs=0.1)
    assert frequency == pytest.approx(frequencies[louder], abs=F_REF / EDGES)


def test_listed_tone_between_bins():
    tone = 0.5e6 + 0.5 * F_REF / EDGES
    rises, ratios, _ = edge_train([(-44.0, tone)])
    level, frequency = closed_loop.largest_phase_tone(rises, ratios, CARRIER, F_REF, [tone])
    print(f"tone half a bin off the grid: {level:.3f} dBc at {frequency / 1e6:.5f} MHz")
    assert level == pytest.approx(-44.0, abs=0.05)


def garble(name):
    rises, ratios, _ = edge_train([(-46.0, 0.61e6)])
    if name == "missing":
        return [], []
    if name == "nan_time":
        rises[100] = np.nan
    if name == "nan_ratio":
        ratios[100] = np.nan
    if name == "short":
        return rises[:500], ratios[:500]
    if name == "mismatched":
        return rises, ratios[:-1]
    if name == "unsorted":
        rises[[10, 11]] = rises[[11, 10]]
    if name == "zero_ratio":
        ratios[5] = 0
    return rises, ratios


@pytest.mark.parametrize("name", ["missing", "nan_time", "nan_ratio", "short", "mismatched",
                                  "unsorted", "zero_ratio"])
def test_garbled_records_fail(name):
    rises, ratios = garble(name)
    with pytest.raises(ValueError):
        closed_loop.largest_phase_tone(rises, ratios, CARRIER, F_REF)


@pytest.mark.parametrize("carrier", [0.0, -CARRIER, math.nan, None])
def test_garbled_carrier_fails(carrier):
    rises, ratios, _ = edge_train([(-46.0, 0.61e6)])
    with pytest.raises(ValueError):
        closed_loop.phase_deviation(rises, ratios, carrier)


@pytest.mark.parametrize("gain", [33.6, 52.3, 85.9])
def test_sweep_words_hold_every_rounding_point(gain):
    whole = math.floor(gain)
    words = closed_loop.sweep_words(gain)
    points = [k for k in range(whole) if 0.472 <= k / whole <= 0.6]
    print(f"gain {gain}: {len(words)} words for rounding points k = {points}")
    assert words == sorted(words)
    assert min(words) >= 25.472 - 1e-7 and max(words) <= 25.6 + 1e-7
    # A point whose offset word passes the top of the range is left out
    for k in points:
        for offset in (0.003, 0.008):
            if (k + offset) / whole <= 0.6:
                assert min(abs(word - 25 - (k + offset) / whole) for word in words) < 1e-7
    for word in (25.472, 25.536, 25.6, 25.501, 25.504):
        assert min(abs(w - word) for w in words) < 1e-7


@pytest.mark.parametrize("gain", [0.5, math.nan, None])
def test_sweep_words_refuse_a_garbled_gain(gain):
    with pytest.raises(ValueError):
        closed_loop.sweep_words(gain)


@pytest.mark.parametrize("gain", [33.6, 52.3, 85.9])
def test_sweep_starts_at_the_spread_bottom(gain):
    # The sweep's first lock is taken at this word, before the gain is known
    first = closed_loop.sweep_words(gain)[0]
    assert first == 25 + spur.word_fraction(25.472) / spur.MODULUS
