"""Loop model tests"""

import math

import numpy as np
import pytest

from spreadclock.loop import Loop


def test_nominal_bandwidth_and_margin():
    loop = Loop()
    crossover = loop.unity_gain_hz()
    margin = loop.phase_margin_deg()
    print(f"nominal loop: unity gain {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg")
    assert crossover == pytest.approx(1.5e6, rel=0.02)
    assert margin == pytest.approx(59.0, abs=1.0)
    assert abs(loop.open_loop(crossover)) == pytest.approx(1.0, rel=1e-9)


def test_pump_current_moves_crossover():
    base = Loop().unity_gain_hz()
    double = Loop(icp=610e-6).unity_gain_hz()
    half = Loop(icp=152.5e-6).unity_gain_hz()
    print(f"unity gain {half / 1e6:.2f}, {base / 1e6:.2f}, {double / 1e6:.2f} MHz at half, nominal, double Icp")
    assert base * 1.3 < double < base * 2
    assert base / 2 < half < base / 1.3


def second_order(r1=5e3):
    loop = Loop(c2=0.0, r1=r1)
    natural = math.sqrt(loop.icp * loop.kvco / (loop.n * loop.c1))
    damping = loop.r1 * loop.c1 * natural / 2
    return loop, natural, damping


def test_second_order_crossover_and_margin():
    loop, natural, damping = second_order()
    ratio = math.sqrt(2 * damping**2 + math.sqrt(4 * damping**4 + 1))
    crossover = ratio * natural / (2 * math.pi)
    margin = math.degrees(math.atan(2 * damping * ratio))
    print(f"second order: zeta {damping:.3f}, crossover {crossover / 1e6:.3f} MHz, margin {margin:.1f} deg")
    assert loop.unity_gain_hz() == pytest.approx(crossover, rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(margin, abs=1e-4)


def test_second_order_phase_step():
    loop, natural, damping = second_order()
    damped = natural * math.sqrt(1 - damping**2)
    t = np.linspace(0, 4e-6, 401)
    step = 300e-12
    response = loop.phase_step(step, t)
    expected = step * np.exp(-damping * natural * t) * (
        np.cos(damped * t) - damping * natural / damped * np.sin(damped * t))
    print(f"phase step: error at 0.5 us {response.time_error[50] * 1e12:.2f} ps, "
          f"closed form {expected[50] * 1e12:.2f} ps")
    assert response.time_error == pytest.approx(expected, abs=1e-4 * step)
    assert abs(response.frequency[-1]) < 1e-4 * np.max(np.abs(response.frequency))


def test_second_order_word_step():
    loop, natural, damping = second_order()
    damped = natural * math.sqrt(1 - damping**2)
    t = np.linspace(0, 4e-6, 401)
    delta = 1e-3
    response = loop.word_step(delta, t)
    expected = delta / loop.n * np.exp(-damping * natural * t) * np.sin(damped * t) / damped
    peak = np.max(np.abs(expected))
    print(f"word step: peak error {np.max(response.time_error) * 1e12:.3f} ps, "
          f"closed form {peak * 1e12:.3f} ps")
    assert response.time_error == pytest.approx(expected, abs=1e-4 * peak)


def test_word_step_settles_to_new_frequency():
    loop = Loop()
    t = np.linspace(0, 10e-6, 201)
    delta = 2e-3
    response = loop.word_step(delta, t)
    print(f"word step {delta}: final offset {response.frequency[-1] / 1e3:.3f} kHz, "
          f"vtune {response.vtune[-1] * 1e3:.3f} mV")

    # A larger ratio makes the divider edge late, so the pump charges vtune
    assert response.time_error[1] > 0
    assert response.frequency[-1] == pytest.approx(delta * loop.f_ref, rel=1e-6)
    assert response.vtune[-1] == pytest.approx(delta * loop.f_ref / loop.kvco, rel=1e-6)
    assert response.time_error[-1] == pytest.approx(0.0, abs=1e-18)
    assert response.phase == pytest.approx(
        -2 * math.pi * loop.n * loop.f_ref * response.time_error)


def test_phase_step_starts_and_ends_right():
    loop = Loop()
    response = loop.phase_step(-200e-12, [0.0, 20e-6])
    assert response.time_error[0] == pytest.approx(-200e-12)
    assert response.time_error[-1] == pytest.approx(0.0, abs=1e-18)
    assert response.vtune[-1] == pytest.approx(0.0, abs=1e-12)


def test_closed_loop_limits():
    loop = Loop()
    assert abs(loop.closed_loop(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert abs(loop.closed_loop(100e6)) < 0.01


@pytest.mark.parametrize("field", ["icp", "kvco", "r1", "c1", "n", "f_ref"])
def test_bad_parameter_raises(field):
    with pytest.raises(ValueError):
        Loop(**{field: 0.0})
    with pytest.raises(ValueError):
        Loop(**{field: float("nan")})


def test_bad_times_raise():
    loop = Loop()
    with pytest.raises(ValueError):
        loop.word_step(1e-3, [-1e-9, 0.0])
    with pytest.raises(ValueError):
        loop.word_step(1e-3, [1e-9, 1e-9])
    with pytest.raises(ValueError):
        loop.phase_step(1e-12, [])


def test_worst_case_in_both_orders():
    from spreadclock.loop import worst_case

    slow, nominal, fast = Loop(kvco=60e6), Loop(kvco=85e6), Loop(kvco=130e6)
    forward = worst_case([slow, nominal, fast])
    backward = worst_case([fast, nominal, slow])
    print(f"worst unity gain {forward[0] / 1e6:.3f} MHz, margin {forward[1]:.1f} deg")
    assert forward == backward

    # The fast loop lies furthest from 1.5 MHz, the slow one has the least margin
    assert forward[0] == pytest.approx(fast.unity_gain_hz())
    assert forward[1] == pytest.approx(min(loop.phase_margin_deg() for loop in (slow, nominal, fast)))
    assert forward[0] != pytest.approx(nominal.unity_gain_hz(), rel=0.05)


def test_worst_case_takes_the_low_side_too():
    from spreadclock.loop import worst_case

    low, high = Loop(kvco=40e6), Loop(kvco=100e6)
    assert worst_case([low, high])[0] == pytest.approx(low.unity_gain_hz())
    assert worst_case([high, low])[0] == pytest.approx(low.unity_gain_hz())


def test_worst_case_refuses_an_empty_list():
    from spreadclock.loop import worst_case

    with pytest.raises(ValueError):
        worst_case([])
    with pytest.raises(ValueError):
        worst_case([Loop()], bandwidth_hz=float("nan"))
