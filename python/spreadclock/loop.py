"""Linear loop model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq


@dataclass(frozen=True)
class StepResponse:
    """Loop response to a step, as deviations from the state before it.

    time_error is the divider minus reference edge time at the PFD (s),
    phase the divider-input (VCO) phase against its settled course (rad),
    vtune the control voltage (V) and frequency the VCO frequency (Hz).
    """

    time: np.ndarray
    time_error: np.ndarray
    phase: np.ndarray
    vtune: np.ndarray
    frequency: np.ndarray


@dataclass(frozen=True)
class Loop:
    """Type II third-order charge-pump PLL in the phase domain.

    The PFD is treated as continuous in time, which holds while the
    bandwidth is a small part of f_ref (1.2 % here). Step responses are
    exact solutions of that linear model, by matrix exponential.
    """

    icp: float = 305e-6
    kvco: float = 85e6
    r1: float = 10e3
    c1: float = 38e-12
    c2: float = 3.2e-12
    n: float = 25.6
    f_ref: float = 125e6

    def __post_init__(self):
        for name in ("icp", "kvco", "r1", "c1", "n", "f_ref"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} = {value} must be positive")
        if not (math.isfinite(self.c2) and self.c2 >= 0):
            raise ValueError(f"c2 = {self.c2} must be zero or positive")

    def impedance(self, f_hz):
        """Return the filter impedance R1 C1 in series, C2 in shunt (ohm)."""
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        return (1 + s * self.r1 * self.c1) / (
            s * (self.c1 + self.c2 + s * self.r1 * self.c1 * self.c2))

    def open_loop(self, f_hz):
        """Return the open-loop gain Icp Kvco Z(s) / (N s)."""
        s = 2j * math.pi * np.asarray(f_hz, dtype=float)
        return self.icp * self.kvco * self.impedance(f_hz) / (self.n * s)

    def closed_loop(self, f_hz):
        """Return the divider output phase over the reference phase, G / (1 + G)."""
        gain = self.open_loop(f_hz)
        return gain / (1 + gain)

    def unity_gain_hz(self):
        """Return the frequency where the open-loop gain falls to one."""
        def excess(log_f):
            return math.log(abs(self.open_loop(math.exp(log_f))))

        low, high = math.log(1.0), math.log(100 * self.f_ref)
        if excess(low) <= 0 or excess(high) >= 0:
            raise ValueError("open-loop gain does not cross unity between 1 Hz and 100 f_ref")
        return math.exp(brentq(excess, low, high, xtol=1e-12))

    def phase_margin_deg(self):
        """Return 180 degrees plus the open-loop phase at unity gain."""
        gain = self.open_loop(self.unity_gain_hz())
        return 180.0 + math.degrees(np.angle(gain))

    def state_space(self):
        """Return the matrices A, B, C, D of the loop.

        The inputs are the reference phase (cycles) and the word step, and
        the outputs the time error, vtune and the VCO frequency.
        """
        t_ref = 1 / self.f_ref
        pump = self.icp
        if self.c2 > 0:
            # States: vtune, C1 voltage, divider phase in cycles
            a = np.array([
                [-1 / (self.r1 * self.c2), 1 / (self.r1 * self.c2), -pump / self.c2],
                [1 / (self.r1 * self.c1), -1 / (self.r1 * self.c1), 0.0],
                [self.kvco / self.n, 0.0, 0.0]])
            b = np.array([
                [pump / self.c2, 0.0],
                [0.0, 0.0],
                [0.0, -self.f_ref / self.n]])
            c = np.array([
                [0.0, 0.0, -t_ref],
                [1.0, 0.0, 0.0],
                [self.kvco, 0.0, 0.0]])
            d = np.array([[t_ref, 0.0], [0.0, 0.0], [0.0, 0.0]])
        else:
            # Without C2, vtune follows C1 plus the pump current through R1
            a = np.array([
                [0.0, -pump / self.c1],
                [self.kvco / self.n, -self.kvco * self.r1 * pump / self.n]])
            b = np.array([
                [pump / self.c1, 0.0],
                [self.kvco * self.r1 * pump / self.n, -self.f_ref / self.n]])
            c = np.array([
                [0.0, -t_ref],
                [1.0, -self.r1 * pump],
                [self.kvco, -self.kvco * self.r1 * pump]])
            d = np.array([
                [t_ref, 0.0],
                [self.r1 * pump, 0.0],
                [self.kvco * self.r1 * pump, 0.0]])
        return a, b, c, d

    def _step(self, inputs, t):
        t = np.asarray(t, dtype=float)
        if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
            raise ValueError("step response times must be a finite 1-D list")
        if t[0] < 0 or np.any(np.diff(t) <= 0):
            raise ValueError("step response times must start at zero or later and increase")

        # Solve x' = A x + B u from rest for a constant u
        a, b, c, d = self.state_space()
        u = np.asarray(inputs, dtype=float)
        forced = np.linalg.solve(a, b @ u)
        identity = np.eye(a.shape[0])
        outputs = np.empty((t.size, c.shape[0]))
        for i, instant in enumerate(t):
            state = (expm(a * instant) - identity) @ forced
            outputs[i] = c @ state + d @ u

        time_error = outputs[:, 0]
        phase = -2 * math.pi * self.n * self.f_ref * time_error
        return StepResponse(time=t, time_error=time_error, phase=phase,
                            vtune=outputs[:, 1], frequency=outputs[:, 2])

    def phase_step(self, step_s, t):
        """Return the response when the reference edges move step_s earlier at t = 0.

        The time error starts at step_s and settles to zero.
        """
        return self._step([step_s * self.f_ref, 0.0], t)

    def word_step(self, delta_word, t):
        """Return the response when the fractional word rises by delta_word at t = 0.

        The VCO frequency settles delta_word times f_ref higher.
        """
        return self._step([0.0, delta_word], t)


def worst_case(loops, bandwidth_hz=1.5e6):
    """Return (unity_gain_hz, margin_deg) of the worst among loops.

    The unity gain taken is the one furthest from bandwidth_hz on a log
    scale, and the margin the smallest; the two may come from different
    loops.
    """
    loops = list(loops)
    if not loops:
        raise ValueError("no loop to take a worst case from")
    if not (math.isfinite(bandwidth_hz) and bandwidth_hz > 0):
        raise ValueError(f"bandwidth_hz = {bandwidth_hz} must be positive")
    crossings = np.array([loop.unity_gain_hz() for loop in loops])
    margins = np.array([loop.phase_margin_deg() for loop in loops])
    if not (np.all(np.isfinite(crossings)) and np.all(np.isfinite(margins))):
        raise ValueError("a loop gave no finite unity gain or margin")
    worst = crossings[np.argmax(np.abs(np.log(crossings / bandwidth_hz)))]
    return float(worst), float(margins.min())
