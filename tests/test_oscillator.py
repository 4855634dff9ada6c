"""Oscillator window agreement tests"""

import numpy as np
import pytest

from spreadclock import oscillator


def settling_edges(final, offset, tau, stop):
    """Return rising edges of an oscillator whose frequency settles exponentially to final."""
    time = np.linspace(0, stop, 200001)
    frequency = final * (1 + offset * np.exp(-time / tau))
    phase = np.concatenate([[0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    cycles = np.arange(1, int(phase[-1]))
    return np.interp(cycles, phase, time)


def test_steady_edges_agree():
    print("steady 3.2 GHz train")
    rises = np.arange(100) / 3.2e9
    frequency, change = oscillator.window_error(rises)
    assert frequency == pytest.approx(3.2e9, rel=1e-9)
    assert abs(change) < 1e-9


def test_windows_are_the_last_two():
    print("two rates: 2 GHz then 4 GHz for the last 60 cycles")
    slow = np.arange(50) * 0.5e-9
    fast = slow[-1] + np.arange(1, 61) * 0.25e-9
    earlier, later = oscillator.window_frequencies(np.concatenate([slow, fast]))
    assert earlier == pytest.approx(4e9)
    assert later == pytest.approx(4e9)
    rises = np.concatenate([slow, slow[-1] + np.arange(1, 31) * 0.25e-9])
    earlier, later = oscillator.window_frequencies(rises)
    assert earlier == pytest.approx(2e9)
    assert later == pytest.approx(4e9)
    assert oscillator.window_error(rises)[1] == pytest.approx(0.5)


def test_settling_sign_and_size():
    print("0.37 % low start, 13 ns recovery")
    rises = settling_edges(3.18777e9, -0.0037, 13e-9, 30e-9)
    frequency, change = oscillator.window_error(rises)
    span, tau = 30 / 3.18777e9, 13e-9
    expected = (0.0037 * tau / span * (1 - np.exp(-span / tau)) * (np.exp(span / tau) - 1)
                * np.exp(-(rises[-1] - span) / tau))
    assert change > 0
    assert change == pytest.approx(expected, rel=0.02)
    assert change > oscillator.WINDOW_TOLERANCE
    late = oscillator.window_error(settling_edges(3.18777e9, -0.0037, 13e-9, 90e-9))[1]
    assert 0 < late < oscillator.WINDOW_TOLERANCE
    rising = oscillator.window_error(settling_edges(3.18777e9, 0.0037, 13e-9, 30e-9))[1]
    assert rising == pytest.approx(-change, rel=0.02)


def test_window_table():
    print("window rows in both orders")
    rows = [[10e3, 10e3], [10e3, 9.99e3]]
    changes = oscillator.window_table(rows)
    assert changes[0] == pytest.approx(0)
    assert changes[1] == pytest.approx(1 - 9.99 / 10, rel=1e-6)
    assert oscillator.window_table([[9.99e3, 10e3]])[0] == pytest.approx(-(10 / 9.99 - 1), rel=1e-6)
    assert oscillator.worst(changes) == pytest.approx(changes[1])
    assert oscillator.worst(changes[::-1]) == pytest.approx(changes[1])
    assert oscillator.worst([-3e-4, 2e-4]) == pytest.approx(-3e-4)
    assert oscillator.worst([2e-4, -3e-4]) == pytest.approx(-3e-4)


@pytest.mark.parametrize("rows", [[], [[1e4]], [[1e4, np.nan]], [[1e4, -1e4]], [[0, 1e4]],
                                  [[1e4, 1e4, 1e4]]])
def test_garbled_window_rows_raise(rows):
    with pytest.raises(ValueError):
        oscillator.window_table(rows)


def test_too_few_edges_raise():
    with pytest.raises(ValueError):
        oscillator.window_error(np.arange(60) / 3.2e9)
    with pytest.raises(ValueError):
        oscillator.window_error(np.r_[np.arange(40), np.arange(39, 80)] / 3.2e9)
    with pytest.raises(ValueError):
        oscillator.worst([])
