"""Phase noise and jitter estimate"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import waveform

BOLTZMANN = 1.380649e-23


def read_spectrum(path):
    """Read an ngspice .noise spectrum written by wrdata; return frequency and density squared.

    ngspice writes the output noise as a root density (V or A per root Hz),
    so the square is returned (V^2/Hz or A^2/Hz, single-sided).
    """
    path = Path(path)
    data = waveform.read_wrdata(path)
    if data.values.shape[0] != 1:
        raise ValueError(f"{path}: expected one noise vector, found {data.values.shape[0]}")
    frequency, density = data.time, data.values[0]
    if frequency[0] <= 0:
        raise ValueError(f"{path}: frequencies must be positive")
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return frequency, density**2


def log_interpolate(frequency, density, points):
    """Interpolate a positive density on a log-log scale, failing outside its range."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    points = np.asarray(points, dtype=float)
    if points.min() < frequency[0] * (1 - 1e-9) or points.max() > frequency[-1] * (1 + 1e-9):
        raise ValueError(f"frequencies {points.min():.3g} to {points.max():.3g} Hz lie outside "
                         f"the spectrum's {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    floor = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(floor)))


# impulse sensitivity

def kick_shifts(crossings, kicks, lead=3, gap=4, tail=4, width=0.0):
    """Return the phase of each kick in the cycle and the phase shift it caused.

    crossings are the rising zero crossings of the oscillation and kicks
    the kick centre times; width is a kick's whole duration. For each kick
    the crossings before it starts (lead of them) and those from gap
    crossings after that (tail of them) are fitted with one period and a
    step in time. A crossing during the kick counts as the first after it.
    The phase is the kick centre's place in the cycle of the fitted line
    before the kick, from a rising crossing (0 to 2 pi), and a positive
    shift means the edges came earlier.
    """
    crossings = np.asarray(crossings, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if crossings.ndim != 1 or crossings.size < lead + gap + tail:
        raise ValueError("too few crossings to read a phase shift")
    if not np.all(np.diff(crossings) > 0):
        raise ValueError("crossing times must increase")
    if kicks.ndim != 1 or kicks.size == 0 or not np.all(np.diff(kicks) > 0):
        raise ValueError("kick times must be a non-empty increasing list")
    if lead < 1 or tail < 1 or gap < 1 or width < 0:
        raise ValueError("lead, gap and tail must be at least one crossing, width not negative")

    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        before = int(np.searchsorted(crossings, kick - width / 2))
        first, after = before - lead, before + gap
        last = after + tail
        if first < 0 or last > crossings.size:
            raise ValueError(f"kick {number} at {kick:.4e} s lacks crossings around it")
        if number + 1 < kicks.size and crossings[last - 1] >= kicks[number + 1] - width / 2:
            raise ValueError(f"kick {number + 1} comes before kick {number}'s shift is read")
        if number > 0 and crossings[first] <= kicks[number - 1] + width / 2:
            raise ValueError(f"kick {number} follows kick {number - 1} too closely")

        # Fit one period and a step across the kick
        index = np.concatenate((np.arange(first, before), np.arange(after, last)))
        step = (index >= after).astype(float)
        basis = np.column_stack((np.ones(index.size), index.astype(float), step))
        (offset, period, delay), *_ = np.linalg.lstsq(basis, crossings[index], rcond=None)
        if period <= 0:
            raise ValueError(f"kick {number}: no positive period in the fit")
        phases.append(2 * math.pi * ((kick - offset) / period % 1.0))
        shifts.append(-2 * math.pi * delay / period)
    return np.array(phases), np.array(shifts)


@dataclass(frozen=True)
class Sensitivity:
    """Phase shift per unit charge over the cycle (rad/C), as a Fourier series."""

    dc: float
    cosines: np.ndarray
    sines: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        orders = np.arange(1, self.cosines.size + 1)
        angles = np.multiply.outer(phase, orders)
        return self.dc + np.cos(angles) @ self.cosines + np.sin(angles) @ self.sines

    def rms(self):
        """Return the rms over the cycle."""
        return math.sqrt(self.dc**2 + 0.5 * float(np.sum(self.cosines**2 + self.sines**2)))


def fit_sensitivity(phases, shifts, charges, harmonics=5):
    """Fit the phase shift per unit charge against the kick phase."""
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    charges = np.broadcast_to(np.asarray(charges, dtype=float), phases.shape)
    if phases.shape != shifts.shape or phases.ndim != 1:
        raise ValueError("phases and shifts must be lists of one length")
    if phases.size < 2 * harmonics + 3:
        raise ValueError(f"{phases.size} kicks cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(shifts)) and np.all(charges != 0)):
        raise ValueError("shifts must be finite and charges non-zero")
    orders = np.arange(1, harmonics + 1)
    angles = np.multiply.outer(phases, orders)
    basis = np.column_stack((np.ones(phases.size), np.cos(angles), np.sin(angles)))
    solution, *_ = np.linalg.lstsq(basis, shifts / charges, rcond=None)
    return Sensitivity(dc=float(solution[0]), cosines=solution[1:harmonics + 1],
                       sines=solution[harmonics + 1:])


def tank_charge(frequency, inductance, amplitude):
    """Return the tank's charge swing: the capacitance that resonates the coil times the peak amplitude."""
    return amplitude / ((2 * math.pi * frequency) ** 2 * inductance)


def oscillator_phase_noise(frequency, sensitivity, white, excess=None, coherent=None, stationary=0.0):
    """Return the oscillator's phase noise (rad^2/Hz, single-sided) at each offset frequency.

    sensitivity holds the phase shift per unit charge at each of K bias
    points spread evenly over the cycle and white each point's short-circuit
    noise current density into the tank near the carrier; the white part is
    weighted by the sensitivity's square over the cycle (Hajimiri and Lee).
    stationary is the density of a time-invariant source (the coil).

    Noise near the offset frequency acts on every phase of a cycle with one
    value. excess (K by frequency) is the density of independent sources
    above their white level, mostly flicker. Its sign over the cycle is not
    known, so it is weighted by the sensitivity's square, which bounds it
    from above: the square of the cycle mean of a product never exceeds the
    mean of its square. coherent (K by frequency) is the signed current of
    one slow source at each point (the tail current, which flows into the
    side that conducts), and counts as the square of its cycle mean with the
    sensitivity.
    """
    frequency = np.asarray(frequency, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    points = sensitivity.size
    if frequency.ndim != 1 or np.any(frequency <= 0):
        raise ValueError("frequencies must be positive")
    if white.shape != sensitivity.shape or np.any(white < 0) or stationary < 0:
        raise ValueError("one white level, not negative, is needed at each bias point")
    weights = sensitivity**2
    rate = np.full(frequency.size, np.mean(weights * white) + np.mean(weights) * stationary)
    if excess is not None:
        excess = np.asarray(excess, dtype=float)
        if excess.shape != (points, frequency.size) or np.any(excess < 0):
            raise ValueError("the excess needs one density, not negative, at each point and frequency")
        rate += np.mean(weights[:, None] * excess, axis=0)
    if coherent is not None:
        coherent = np.asarray(coherent, dtype=float)
        if coherent.shape != (points, frequency.size):
            raise ValueError("the coherent source needs one value at each point and frequency")
        rate += np.mean(sensitivity[:, None] * coherent, axis=0) ** 2
    return rate / (2 * math.pi * frequency) ** 2


def frequency_modulation(frequency, gain, density):
    """Return the phase noise (rad^2/Hz) of a slow source that moves the frequency by gain (Hz per unit)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(frequency <= 0) or np.any(density < 0) or not math.isfinite(gain):
        raise ValueError("frequencies must be positive, densities not negative and the gain finite")
    return (gain / frequency) ** 2 * density


# edges

def edge_jitter(frequency, density, slope, swing):
    """Return the rms time jitter of an edge from the output noise at its switching point.

    The noise that moves the edge is the change of the output noise over the
    edge's transition time T (swing over slope), weighted by
    4 sin^2(pi f T), capped at 1 so that noise faster than the edge counts
    once. Slow noise, which the static bias point would integrate for ever,
    is left out, because the stage holds that bias only during its edge.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (math.isfinite(slope) and slope != 0 and math.isfinite(swing) and swing > 0):
        raise ValueError("slope must be non-zero and swing positive")
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the spectrum needs increasing frequencies")
    transition = swing / abs(slope)
    weight = np.minimum(1.0, 4 * np.sin(math.pi * frequency * transition) ** 2)
    variance = np.trapezoid(density * weight, frequency)
    return math.sqrt(variance) / abs(slope)


def edge_density(sigma, rate):
    """Return the single-sided density (s^2/Hz) of white edge jitter sampled at rate."""
    if sigma < 0 or rate <= 0:
        raise ValueError("sigma must not be negative and rate must be positive")
    return 2 * sigma**2 / rate


def gated_density(frequency, on, off, duty, white_at=125e6):
    """Return the noise current of sources that reach the output for a fraction duty of each cycle.

    White noise counts by the duty, and noise slower than the cycle
    (flicker) by the duty squared, because the same pulse samples it every
    cycle. The white level is the on-state density at white_at, and off is
    the density while the sources are steered away.
    """
    frequency = np.asarray(frequency, dtype=float)
    on = np.asarray(on, dtype=float)
    off = np.asarray(off, dtype=float)
    if on.shape != frequency.shape or off.shape != frequency.shape:
        raise ValueError("on and off need one density at each frequency")
    if not 0 < duty < 1:
        raise ValueError(f"duty {duty} must lie between 0 and 1")
    white = float(log_interpolate(frequency, on, [white_at])[0])
    return duty * np.minimum(on, white) + duty**2 * np.clip(on - white, 0.0, None) + (1 - duty) * off


# loop shaping

def reference_side(loop, frequency, time_density):
    """Output phase noise of a time error at the PFD input (reference, DTC or divider edge)."""
    gain = loop.closed_loop(frequency)
    return (2 * math.pi * loop.f_ref * loop.n) ** 2 * np.abs(gain) ** 2 * time_density


def pump_side(loop, frequency, current_density):
    """Output phase noise of a noise current at the pump's output."""
    gain = loop.closed_loop(frequency)
    return (2 * math.pi * loop.n / loop.icp) ** 2 * np.abs(gain) ** 2 * current_density


def oscillator_side(loop, frequency, phase_density):
    """Output phase noise of the free-running oscillator's phase noise."""
    return np.abs(1 - loop.closed_loop(frequency)) ** 2 * phase_density


def tuning_side(loop, frequency, voltage_density, gain_hz_v=None):
    """Output phase noise of a voltage noise on vtune, or on the supply through gain_hz_v."""
    gain_hz_v = loop.kvco if gain_hz_v is None else gain_hz_v
    frequency = np.asarray(frequency, dtype=float)
    return (gain_hz_v / frequency) ** 2 * np.abs(1 - loop.closed_loop(frequency)) ** 2 * voltage_density


def output_side(carrier, time_density):
    """Output phase noise of white edge jitter after the loop."""
    return (2 * math.pi * carrier) ** 2 * time_density


# integration

def integrated_jitter(frequency, phase_density, carrier, low=1e4, high=6e7):
    """Return the rms time jitter (s) of a single-sided phase noise (rad^2/Hz) from low to high."""
    frequency = np.asarray(frequency, dtype=float)
    phase_density = np.asarray(phase_density, dtype=float)
    if frequency.shape != phase_density.shape or frequency.size < 2:
        raise ValueError("phase noise needs one density at each frequency")
    if not (np.all(np.isfinite(phase_density)) and np.all(phase_density >= 0)):
        raise ValueError("phase noise must be finite and not negative")
    if np.any(np.diff(frequency) <= 0) or not 0 < low < high or carrier <= 0:
        raise ValueError("frequencies must increase and the band must be positive")
    grid = np.geomspace(low, high, 4001)
    density = log_interpolate(frequency, phase_density, grid)
    return math.sqrt(np.trapezoid(density, grid)) / (2 * math.pi * carrier)


def single_sideband_dbc(phase_density):
    """Return L(f) in dBc/Hz of a single-sided phase noise in rad^2/Hz."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


def read_contributions(path):
    """Read an ngspice .noise plot written by 'wrdata FILE all' under wr_vecnames.

    Returns the frequencies and each device's output noise density squared,
    by vector name. A device's generators (vectors that extend a device's
    name by '_' and a suffix) are dropped, and the total output noise is
    returned under 'total'. Names may hold spaces, so the header is split
    at each frequency column.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no noise file at {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds fewer than two frequencies")
    header = lines[0].split()
    if header[:3] != ["frequency"] * 3:
        raise ValueError(f"{path} does not start with the frequency scale")
    names = []
    for token in header[2:]:
        if token == "frequency":
            names.append([])
        elif not names:
            raise ValueError(f"{path}: vector name {token} before its frequency column")
        else:
            names[-1].append(token)
    if not names or not all(names):
        raise ValueError(f"{path}: a frequency column without its vector")
    names = [" ".join(words) for words in names]
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a row that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != 2 * (len(names) + 1):
        raise ValueError(f"{path}: {data.shape} values for {len(names)} named vectors")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1::2] < 0):
        raise ValueError(f"{path} holds NaN, infinite or negative values")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and increase")
    vectors = {name: data[:, 2 * index + 3] ** 2 for index, name in enumerate(names)}
    if "onoise_spectrum" not in vectors:
        raise ValueError(f"{path} has no onoise_spectrum")
    devices = {}
    for name, value in vectors.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(other.startswith(name + "_") for other in vectors) or not any(
                name.startswith(other + "_") for other in vectors if other.startswith("onoise_")
                and other != "onoise_spectrum"):
            devices[name[len("onoise_"):]] = value
    devices["total"] = vectors["onoise_spectrum"]
    return frequency, devices
