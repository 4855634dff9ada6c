"""Settling window and cap"""

import math

import numpy as np

from .loop import Loop


def _window(errors, n):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or n < 2 or errors.size < n:
        raise ValueError(f"{errors.size} time errors given for a window of {n}")
    tail = errors[-n:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("time errors hold NaN or infinite values")
    return tail


def window_drift(errors, n=16):
    """Return the drift across the last n errors: the fitted line's last value minus its first.

    The line is the least-squares fit of error against cycle, so the drift
    is its slope times n - 1. A rising error gives a positive drift.
    """
    tail = _window(errors, n)
    cycles = np.arange(n) - (n - 1) / 2
    slope = float(np.dot(cycles, tail - tail.mean()) / np.dot(cycles, cycles))
    return slope * (n - 1)


def drift(errors):
    """Return the least-squares slope of every error given, in seconds a cycle."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3:
        raise ValueError(f"{errors.size} time errors given, at least 3 needed for a slope")
    return window_drift(errors, errors.size) / (errors.size - 1)


def window_mean(errors, n=16):
    """Return the mean of the last n errors."""
    return float(np.mean(_window(errors, n)))


def window_worst(errors, n=16):
    """Return the largest magnitude among the last n errors."""
    return float(np.max(np.abs(_window(errors, n))))


def holds(errors, n, limit, drift_limit):
    """Return whether the last n errors lie within limit and drift by less than drift_limit."""
    return window_worst(errors, n) <= limit and abs(window_drift(errors, n)) < drift_limit


def first_hold(errors, n, limit, drift_limit):
    """Return the count of errors at which the window first held, or None."""
    errors = np.asarray(errors, dtype=float)
    for count in range(n, errors.size + 1):
        if holds(errors[:count], n, limit, drift_limit):
            return count
    return None


def slowest_time_constant(loop):
    """Return the time constant of the loop's slowest closed-loop pole (s)."""
    a, _, _, _ = loop.state_space()
    rates = -np.linalg.eigvals(a).real
    if not np.all(rates > 0):
        raise ValueError("the loop has a pole on or right of the imaginary axis")
    return float(1 / rates.min())


def settling_cap(loops, f_ref, multiple=6.0):
    """Return (cycles, time constant) for multiple times the slowest pole among loops."""
    loops = list(loops)
    if not loops:
        raise ValueError("no loop to take a cap from")
    tau = max(slowest_time_constant(loop) for loop in loops)
    return math.ceil(multiple * tau * f_ref), tau


def local_slope(voltages, frequencies, voltage):
    """Return the slope of a piecewise-linear tuning curve at a voltage (Hz/V).

    A voltage on a breakpoint takes the segment above it.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.size < 2 or voltages.shape != frequencies.shape:
        raise ValueError("a tuning curve needs two or more points")
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("tuning voltages must rise")
    if not voltages[0] <= voltage <= voltages[-1]:
        raise ValueError(f"{voltage} V lies outside the tuning curve")
    segment = min(int(np.searchsorted(voltages, voltage, side="right")) - 1, voltages.size - 2)
    return float((frequencies[segment + 1] - frequencies[segment])
                 / (voltages[segment + 1] - voltages[segment]))


def filter_from_admittance(low_hz, low, high_hz, high):
    """Return R1, C1 and C2 of the loop filter (R1 and C1 in series, C2 beside them).

    low and high are the filter's admittances at low_hz, well below
    1 / (2 pi R1 C1), and at high_hz, well above it. The values start from
    the asymptotes and are refined until both admittances are met exactly.
    """
    if not 0 < low_hz < high_hz:
        raise ValueError("the low frequency must be positive and under the high one")
    if not (np.isfinite(low) and np.isfinite(high)):
        raise ValueError("admittances must be finite")
    if high.real <= 0 or high.imag <= 0 or low.imag <= 0:
        raise ValueError("the admittances are not those of the loop filter")
    omega_low, omega_high = 2 * math.pi * low_hz, 2 * math.pi * high_hz
    r1, c1, c2 = 1 / high.real, 0.0, high.imag / omega_high
    for _ in range(20):
        c1 = (1 / (1j * omega_low * (1 / (low - 1j * omega_low * c2) - r1))).real
        if c1 <= 0:
            raise ValueError("the low-frequency capacitance does not exceed C2")
        branch = 1 / (r1 + 1 / (1j * omega_high * c1))
        c2 = (high - branch).imag / omega_high
        r1 = (1 / (high - 1j * omega_high * c2)).real - (1 / (1j * omega_high * c1)).real
    if not (r1 > 0 and c2 > 0):
        raise ValueError("the admittances are not those of the loop filter")
    return r1, c1, c2


def fitted_loops(icp, r1, c1, c2, tuning, words, f_ref):
    """Return the linear loop at each word, with the tuning curve's local gain there.

    tuning is (voltages, frequencies) of the fitted band.
    """
    voltages, frequencies = tuning
    loops = []
    for word in words:
        voltage = float(np.interp(word * f_ref, frequencies, voltages))
        kvco = local_slope(voltages, frequencies, voltage)
        loops.append(Loop(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=c2, n=word, f_ref=f_ref))
    return loops


def slow_tail(loop, start_s, delta_word):
    """Return the time error's amplitudes on the slowest pole after a phase step and a word step.

    Each is the coefficient of exp(-t / tau) in that step's time error (s).
    Equal signs mean that the two tails add.
    """
    a, b, c, _ = loop.state_space()
    values, vectors = np.linalg.eig(a)
    slowest = int(np.argmax(values.real))
    if abs(values[slowest].imag) > 1e-9 * abs(values[slowest].real):
        raise ValueError("the slowest pole is complex, so its tail has no single sign")
    amplitudes = []
    for inputs in ([start_s * loop.f_ref, 0.0], [0.0, delta_word]):
        forced = np.linalg.solve(a, b @ np.asarray(inputs))
        modes = np.linalg.solve(vectors, forced)
        amplitudes.append(float((c[0] @ vectors[:, slowest] * modes[slowest]).real))
    return tuple(amplitudes)
