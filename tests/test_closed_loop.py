"""Closed-loop figures of the model bench"""

import math

import numpy as np
import pytest

from spreadclock import closed_loop, spur

PERIOD = 8e-9


# Lock time from the flag
def test_lock_time_takes_the_first_rise_after_en():
    assert closed_loop.lock_time(2e-6, [1e-6, 56e-6, 80e-6]) == pytest.approx(54e-6)


def test_lock_time_in_either_order_of_rises():
    assert closed_loop.lock_time(2e-6, [80e-6, 56e-6]) == pytest.approx(54e-6)


@pytest.mark.parametrize("rises", [[], [1e-6], [float("nan")], None, "56e-6"])
def test_lock_time_without_a_rise_fails(rises):
    with pytest.raises((ValueError, TypeError)):
        closed_loop.lock_time(2e-6, rises)


def test_lock_time_without_en_fails():
    with pytest.raises(ValueError):
        closed_loop.lock_time(None, [56e-6])


# Delays in reference periods
def test_worst_delay_in_periods_both_orders():
    causes = [10e-6, 50e-6]
    effects = [10e-6 + 1.5 * PERIOD, 50e-6 + 2.25 * PERIOD]
    worst, delays = closed_loop.worst_delay(causes, effects, "lor", PERIOD)
    assert worst == pytest.approx(2.25)
    assert delays == pytest.approx([1.5, 2.25])
    worst, _ = closed_loop.worst_delay(causes[::-1], effects[::-1], "lor", PERIOD)
    assert worst == pytest.approx(2.25)


def test_worst_delay_ignores_effects_before_the_cause():
    worst, _ = closed_loop.worst_delay([10e-6], [9e-6, 10e-6 + 3 * PERIOD], "lor", PERIOD)
    assert worst == pytest.approx(3.0)


def test_worst_delay_with_a_missing_effect_fails():
    with pytest.raises(ValueError):
        closed_loop.worst_delay([10e-6, 50e-6], [10e-6 + PERIOD], "lor", PERIOD)


@pytest.mark.parametrize("causes", [[], [float("inf")], [[1e-6]]])
def test_worst_delay_with_garbled_causes_fails(causes):
    with pytest.raises(ValueError):
        closed_loop.worst_delay(causes, [1.0], "lor", PERIOD)


# Holdover drift
def holdover_samples(drift_per_second, loss=10e-6, span=100e-6):
    times = np.arange(0, loss + span + 2e-6, PERIOD)
    frequencies = np.full(times.size, 3.2e9)
    after = times >= loss
    frequencies[after] *= 1 + drift_per_second * (times[after] - loss)
    return times, frequencies


def test_holdover_drift_of_a_ramp():
    times, frequencies = holdover_samples(-20.0)
    drift = closed_loop.holdover_drift(times, frequencies, 10e-6, 100e-6)
    assert drift == pytest.approx(20.0 * 100e-6, rel=1e-3)


def test_holdover_drift_picks_the_largest_deviation_either_sign():
    times, frequencies = holdover_samples(0.0)
    frequencies[2000] *= 1.003
    frequencies[9000] *= 1 - 0.001
    assert closed_loop.holdover_drift(times, frequencies, 10e-6, 100e-6) == pytest.approx(0.003)
    frequencies[2000] /= 1.003
    frequencies[2000] *= 1 - 0.003
    frequencies[9000] /= 1 - 0.001
    frequencies[9000] *= 1.001
    assert closed_loop.holdover_drift(times, frequencies, 10e-6, 100e-6) == pytest.approx(0.003)


def test_holdover_drift_ignores_deviation_outside_the_window():
    times, frequencies = holdover_samples(0.0)
    frequencies[times > 112e-6] *= 1.01
    frequencies[times < 5e-6] *= 0.99
    assert closed_loop.holdover_drift(times, frequencies, 10e-6, 100e-6) == pytest.approx(0.0)


def test_holdover_drift_short_record_fails():
    times, frequencies = holdover_samples(0.0)
    keep = times < 60e-6
    with pytest.raises(ValueError):
        closed_loop.holdover_drift(times[keep], frequencies[keep], 10e-6, 100e-6)


def test_holdover_drift_with_a_gap_fails():
    times, frequencies = holdover_samples(0.0)
    keep = (times < 30e-6) | (times > 50e-6)
    with pytest.raises(ValueError):
        closed_loop.holdover_drift(times[keep], frequencies[keep], 10e-6, 100e-6)


def test_holdover_drift_garbled_input_fails():
    times, frequencies = holdover_samples(0.0)
    frequencies[500] = np.nan
    with pytest.raises(ValueError):
        closed_loop.holdover_drift(times, frequencies, 10e-6, 100e-6)
    with pytest.raises(ValueError):
        closed_loop.holdover_drift(times, frequencies[:-1], 10e-6, 100e-6)
    with pytest.raises(ValueError):
        closed_loop.holdover_drift(times[times >= 10e-6], frequencies[times >= 10e-6], 10e-6, 100e-6)


# Triangle fit
def divider_edges(frequency_of, cycles=4400, ratio=25.5):
    """Divider rising edges of a VCO at frequency_of(time), with constant ratio per period."""
    rises = [0.0]
    for _ in range(cycles):
        time = rises[-1]
        rises.append(time + ratio / frequency_of(time + 0.5 * ratio / frequency_of(time)))
    return np.array(rises), np.full(len(rises), ratio)


def triangle_frequency(depth, top=3.2e9, phase=0.3):
    period = 4096 * PERIOD
    return lambda time: top - depth * (1 - closed_loop.triangle_wave(time / period - phase)) / 2


def test_triangle_fit_of_an_ideal_triangle():
    depth = 16e6
    rises, ratios = divider_edges(triangle_frequency(depth))
    share, fitted = closed_loop.triangle_deviation(rises, ratios, 4096 * PERIOD, depth)
    assert share < 1e-3
    assert fitted == pytest.approx(depth, rel=1e-3)


def test_triangle_fit_of_a_sine_gives_the_known_share():
    depth = 16e6
    period = 4096 * PERIOD
    rises, ratios = divider_edges(lambda time: 3.2e9 + 0.5 * depth * np.sin(2 * np.pi * time / period))
    share, _ = closed_loop.triangle_deviation(rises, ratios, period, depth)

    # Best triangle against a unit sine, found on a fine grid
    phase = np.linspace(0, 1, 200001)
    sine = np.sin(2 * np.pi * phase)
    triangle = closed_loop.triangle_wave(phase - 0.25)
    amplitude = np.dot(sine, triangle) / np.dot(triangle, triangle)
    expected = 0.5 * np.sqrt(np.mean((sine - amplitude * triangle) ** 2))
    assert share == pytest.approx(expected, rel=0.05)
    assert 0.02 < share < 0.06


def test_triangle_fit_with_a_step_error():
    depth = 16e6
    ideal = triangle_frequency(depth)
    rises, ratios = divider_edges(lambda time: ideal(time) + (0.1 * depth if time > 20e-6 else 0))
    share, _ = closed_loop.triangle_deviation(rises, ratios, 4096 * PERIOD, depth)
    assert 0.02 < share < 0.06


def test_triangle_fit_short_or_garbled_fails():
    depth = 16e6
    rises, ratios = divider_edges(triangle_frequency(depth), cycles=2000)
    with pytest.raises(ValueError):
        closed_loop.triangle_deviation(rises, ratios, 4096 * PERIOD, depth)
    rises, ratios = divider_edges(triangle_frequency(depth))
    with pytest.raises(ValueError):
        closed_loop.triangle_deviation(rises, ratios[:-1], 4096 * PERIOD, depth)
    ratios[100] = np.nan
    with pytest.raises(ValueError):
        closed_loop.triangle_deviation(rises, ratios, 4096 * PERIOD, depth)
    with pytest.raises(ValueError):
        closed_loop.triangle_deviation(rises[::-1], ratios, 4096 * PERIOD, depth)


def test_events_between_keeps_the_window_in_time_order():
    events = {"lol": [1e-6, 5e-6], "lock_fall": [3e-6], "cp_hold": [0.5e-6, 9e-6]}
    found = closed_loop.events_between(events, 1e-6, 5e-6)
    print(found)
    assert found == [(1e-6, "lol"), (3e-6, "lock_fall"), (5e-6, "lol")]


def test_events_between_in_either_order_of_names():
    forward = {"lor": [2e-6], "lol": [4e-6]}
    backward = {"lol": [4e-6], "lor": [2e-6]}
    assert (closed_loop.events_between(forward, 0.0, 10e-6)
            == closed_loop.events_between(backward, 0.0, 10e-6)
            == [(2e-6, "lor"), (4e-6, "lol")])


def test_events_between_with_none_inside():
    assert closed_loop.events_between({"lol": [1e-6, 8e-6], "lor": []}, 2e-6, 7e-6) == []


@pytest.mark.parametrize("events, first, last", [
    ({"lol": [math.nan]}, 0.0, 1e-6),
    ({"lol": None}, 0.0, 1e-6),
    ([1e-6], 0.0, 1e-6),
    ({"lol": [1e-6]}, 2e-6, 1e-6),
    ({"lol": [1e-6]}, None, 1e-6),
])
def test_events_between_garbled_input_fails(events, first, last):
    with pytest.raises(ValueError):
        closed_loop.events_between(events, first, last)


def test_count_error_of_a_mash_record_is_small():
    ratios, _ = spur.mash11(spur.word_fraction(25.5371), 8192)
    word = 25 + spur.word_fraction(25.5371) / spur.MODULUS
    error = closed_loop.count_error(ratios, word)
    print(f"count error {error:.4f} VCO periods")
    assert abs(error) < 2


def test_count_error_sign_and_size():
    ratios = np.array([25, 26] * 512)
    assert closed_loop.count_error(ratios, 25.5) == pytest.approx(0.0)
    assert closed_loop.count_error(ratios, 25.498) == pytest.approx(0.002 * 1024)
    assert closed_loop.count_error(ratios, 25.502) == pytest.approx(-0.002 * 1024)
    assert closed_loop.count_error(np.append(ratios, 27), 25.5) == pytest.approx(1.5)


@pytest.mark.parametrize("ratios, word", [
    ([], 25.5), ([25, math.nan], 25.5), ([25, 0], 25.5), ([25, 25.5], 25.5),
    ([[25, 26]], 25.5), ([25, 26], math.nan), ([25, 26], None),
])
def test_count_error_garbled_input_fails(ratios, word):
    with pytest.raises(ValueError):
        closed_loop.count_error(ratios, word)
