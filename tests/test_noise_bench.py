"""Noise bench reduction tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import noise as bench  # noqa: E402
from spreadclock import noise  # noqa: E402


def cycle_points(count=16, amplitude=0.75):
    phases = 2 * math.pi * np.arange(count) / count
    return [{"tank_p": 0.4 + amplitude / 2 * math.sin(phase), "tank_n": 0.4 - amplitude / 2 * math.sin(phase)}
            for phase in phases]


def test_tail_current_reaches_the_phase_through_the_measured_gain():
    frequency = np.geomspace(1e4, 1e10, 61)
    points = cycle_points()
    phases = 2 * math.pi * np.arange(16) / 16

    # The tail current flows all into one side except at the crossings
    tail_current = 1e-16 * (1e4 / frequency) ** 2
    split = np.where(np.abs(np.sin(phases)) > 0.2, 0.5, 0.0)
    tail = split[:, None] ** 2 * tail_current[None, :]
    spectra = {"frequency": frequency, "total": tail + 1e-22, "tail": tail, "coil": 0.0}
    sensitivity = noise.Sensitivity(dc=0.0, cosines=np.array([1e12]), sines=np.zeros(1))
    sweep, total, parts, predicted = bench.oscillator_noise(spectra, sensitivity, points, 3.2e9, -50e9)

    carrier = noise.log_interpolate(frequency, tail_current, [3.2e9])[0]
    expected = (50e9 / frequency) ** 2 * (tail_current - carrier)
    assert parts["tail"] == pytest.approx(expected, rel=1e-6)
    assert total == pytest.approx(parts["white"] + parts["bound"] + parts["tail"])

    # A cosine sensitivity against a split even about the peak predicts no tail gain
    assert predicted == pytest.approx(0.0, abs=1e-6 * 1e12)

    # The white part at the carrier takes the sensitivity's mean square
    assert parts["white"][0] == pytest.approx(0.5e24 * 1e-22 / (2 * math.pi * 1e4) ** 2, rel=1e-3)


def test_tail_split_that_follows_the_sensitivity_predicts_its_mean():
    frequency = np.geomspace(1e4, 1e10, 61)
    points = cycle_points()
    phases = 2 * math.pi * np.arange(16) / 16
    tail = np.full((16, 1), 0.25e-16) * (1e4 / frequency[None, :]) ** 2
    spectra = {"frequency": frequency, "total": tail + 1e-22, "tail": tail, "coil": 0.0}
    sensitivity = noise.Sensitivity(dc=0.0, cosines=np.zeros(1), sines=np.array([1e12]))
    _, _, _, predicted = bench.oscillator_noise(spectra, sensitivity, points, 3.2e9, 1e9)
    sides = np.sign(np.round(np.sin(phases), 12))
    assert predicted == pytest.approx(abs(np.mean(1e12 * np.sin(phases) * sides * 0.5)) / (2 * math.pi),
                                      rel=1e-6)


def test_tail_without_slow_noise_predicts_nothing():
    frequency = np.geomspace(1e4, 1e10, 61)
    spectra = {"frequency": frequency, "total": np.full((16, 61), 1e-20),
               "tail": np.full((16, 61), 0.25e-20), "coil": 0.0}
    sensitivity = noise.Sensitivity(dc=0.0, cosines=np.zeros(1), sines=np.array([1e12]))
    _, total, parts, predicted = bench.oscillator_noise(spectra, sensitivity, cycle_points(), 3.2e9, 1e9)
    assert predicted == 0.0
    assert np.all(parts["tail"] == 0.0) and np.all(np.isfinite(total))
