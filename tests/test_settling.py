"""Settling window and cap tests"""

import math

import numpy as np
import pytest

from spreadclock.loop import Loop
from spreadclock.settling import (drift, filter_from_admittance, first_hold, fitted_loops, holds, local_slope,
                                  settling_cap, slow_tail, slowest_time_constant, window_drift,
                                  window_mean, window_worst)

PS = 1e-12


def test_drift_of_a_ramp_is_its_slope_across_the_window():
    ramp = np.concatenate([np.full(10, 50 * PS), 0.2 * PS * np.arange(16)])
    drift = window_drift(ramp, 16)
    print(f"0.2 ps a cycle over 16 cycles drifts {drift / PS:.3f} ps")
    assert drift == pytest.approx(3.0 * PS, rel=1e-9)
    assert window_drift(ramp[-16:][::-1], 16) == pytest.approx(-3.0 * PS, rel=1e-9)


def test_drift_of_an_alternating_ripple():
    # A ripple of +-a starting high fits a line falling by 15 * 8 a / 340
    ripple = -12 * PS + 4 * PS * np.array([1, -1] * 8)
    print(f"alternating ripple drifts {window_drift(ripple) / PS:.3f} ps, mean {window_mean(ripple) / PS:.2f} ps")
    assert window_drift(ripple) == pytest.approx(-120 / 340 * 4 * PS, rel=1e-9)
    assert window_mean(ripple) == pytest.approx(-12 * PS)


def test_worst_and_mean_take_the_last_window_only():
    errors = np.concatenate([np.full(5, 400 * PS), np.full(8, -20 * PS), np.full(8, 10 * PS)])
    assert window_worst(errors, 16) == pytest.approx(20 * PS)
    assert window_mean(errors, 16) == pytest.approx(-5 * PS)
    assert window_worst(-errors, 16) == pytest.approx(20 * PS)


def test_hold_needs_both_the_limit_and_the_drift():
    flat = np.full(16, 29 * PS)
    assert holds(flat, 16, 30 * PS, 3 * PS)
    assert not holds(np.append(flat, 31 * PS), 16, 30 * PS, 3 * PS)
    assert not holds(np.append(flat, -31 * PS), 16, 30 * PS, 3 * PS)
    steep = 0.25 * PS * np.arange(16)
    rising, falling = window_drift(steep), window_drift(steep[::-1])
    print(f"drifts {rising / PS:.2f} and {falling / PS:.2f} ps")
    assert not holds(steep, 16, 30 * PS, 3 * PS)
    assert not holds(steep[::-1], 16, 30 * PS, 3 * PS)
    assert holds(steep, 16, 30 * PS, 4 * PS)


def test_first_hold_finds_the_window_on_a_tail():
    cycles = np.arange(200)
    tail = 300 * PS * np.exp(-cycles / 25)
    count = first_hold(tail, 16, 30 * PS, 3 * PS)

    # The drift of a pure exponential across the window is its value times (1 - exp(-15/25))
    expected = next(n for n in range(16, 201)
                    if 300 * math.exp(-(n - 16) / 25) * (1 - math.exp(-15 / 25)) < 3)
    print(f"holds after {count} cycles, closed form {expected}")
    assert abs(count - expected) <= 1
    assert first_hold(tail[:count - 1], 16, 30 * PS, 3 * PS) is None
    assert first_hold(-tail, 16, 30 * PS, 3 * PS) == count


@pytest.mark.parametrize("garble", ["short", "nan", "2d"])
def test_window_refuses_garbled_errors(garble):
    errors = {"short": np.zeros(15), "nan": np.append(np.zeros(15), np.nan),
              "2d": np.zeros((16, 2))}[garble]
    for function in (window_drift, window_mean, window_worst):
        with pytest.raises(ValueError):
            function(errors, 16)


def test_slowest_pole_of_the_nominal_loop():
    tau = slowest_time_constant(Loop())
    cycles, cap_tau = settling_cap([Loop()], 125e6)
    print(f"nominal slowest pole {tau * 1e9:.1f} ns, cap {cycles} cycles")
    assert tau == pytest.approx(219.7e-9, rel=0.01)
    assert cycles == math.ceil(6 * tau * 125e6)
    assert cap_tau == tau


def test_cap_takes_the_slowest_loop_in_both_orders():
    nominal = Loop()
    slow = Loop(c1=41.8e-12, c2=3.52e-12, kvco=95e6, icp=326e-6)
    forward, backward = settling_cap([nominal, slow], 125e6), settling_cap([slow, nominal], 125e6)
    print(f"cap {forward[0]} cycles from {forward[1] * 1e9:.1f} ns")
    assert forward == backward
    assert forward[1] == pytest.approx(slowest_time_constant(slow))
    assert 300e-9 < forward[1] < 320e-9
    with pytest.raises(ValueError):
        settling_cap([], 125e6)


def test_tails_add_for_a_late_start_with_the_word_stepping_down():
    loop = Loop()
    phase, word = slow_tail(loop, 320 * PS, -0.032)
    print(f"slow tails {phase / PS:.0f} ps and {word / PS:.0f} ps")
    assert phase < 0 and word < 0

    # Either sign flipped alone cancels, both flipped adds again
    assert slow_tail(loop, -320 * PS, -0.032)[0] > 0
    assert slow_tail(loop, 320 * PS, 0.032)[1] > 0
    assert all(value > 0 for value in slow_tail(loop, -320 * PS, 0.032))

    # The tail is the slow mode of the exact step response
    t = np.array([0.0, 1.5e-6])
    tau = slowest_time_constant(loop)
    response = loop.phase_step(320 * PS, t).time_error[-1] + loop.word_step(-0.032, t).time_error[-1]
    assert response == pytest.approx((phase + word) * math.exp(-t[-1] / tau), rel=0.02)


def test_local_slope_takes_the_segment_of_the_voltage():
    voltages, frequencies = [0.3, 0.6, 0.9], [3.10e9, 3.16e9, 3.19e9]
    assert local_slope(voltages, frequencies, 0.45) == pytest.approx(200e6)
    assert local_slope(voltages, frequencies, 0.75) == pytest.approx(100e6)
    assert local_slope(voltages, frequencies, 0.9) == pytest.approx(100e6)
    with pytest.raises(ValueError):
        local_slope(voltages, frequencies, 0.95)
    with pytest.raises(ValueError):
        local_slope([0.6, 0.3, 0.9], frequencies, 0.45)


def test_fitted_loops_take_each_word_gain():
    loops = fitted_loops(305e-6, 10e3, 38e-12, 3.2e-12, ([0.3, 0.6, 0.9], [3.10e9, 3.19e9, 3.22e9]),
                         [25.6, 25.472], 125e6)
    assert [loop.kvco for loop in loops] == pytest.approx([100e6, 300e6])
    assert [loop.n for loop in loops] == [25.6, 25.472]


def admittance(frequency, r1, c1, c2):
    omega = 2 * math.pi * frequency
    return 1j * omega * c2 + 1 / (r1 + 1 / (1j * omega * c1))


@pytest.mark.parametrize("values", [(10e3, 38e-12, 3.2e-12), (10.7e3, 41.8e-12, 3.5e-12), (5e3, 20e-12, 6e-12)])
def test_filter_values_come_back_from_two_admittances(values):
    fitted = filter_from_admittance(1e4, admittance(1e4, *values), 3e7, admittance(3e7, *values))
    print("filter " + ", ".join(f"{value:.4g}" for value in fitted))
    assert fitted == pytest.approx(values, rel=1e-6)


def test_filter_refuses_garbled_admittances():
    good_low, good_high = admittance(1e4, 10e3, 38e-12, 3.2e-12), admittance(3e7, 10e3, 38e-12, 3.2e-12)
    with pytest.raises(ValueError):
        filter_from_admittance(3e7, good_high, 1e4, good_low)
    with pytest.raises(ValueError):
        filter_from_admittance(1e4, complex(np.nan, 1), 3e7, good_high)
    with pytest.raises(ValueError):
        filter_from_admittance(1e4, -good_low, 3e7, -good_high)
    with pytest.raises(ValueError):
        filter_from_admittance(1e4, good_low, 3e7, good_high.real + 0j)


def test_drift_slope():
    print("drift of 7.1 ps a cycle with alternating noise")
    cycles = np.arange(10)
    errors = 1.2e-12 + 7.1e-12 * cycles + 0.5e-12 * (-1) ** cycles
    assert drift(errors) == pytest.approx(7.1e-12, rel=0.02)
    assert drift(-errors) == pytest.approx(-7.1e-12, rel=0.02)
    assert drift(errors[::-1]) == pytest.approx(-7.1e-12, rel=0.02)
    assert drift(np.full(10, 5e-12)) == pytest.approx(0, abs=1e-18)


@pytest.mark.parametrize("errors", [[], [1e-12, 2e-12], [1e-12, np.nan, 2e-12], [[1e-12, 2e-12, 3e-12]]])
def test_drift_refuses_garbled(errors):
    with pytest.raises(ValueError):
        drift(errors)
