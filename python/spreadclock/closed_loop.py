"""Figures of the closed-loop runs of the model bench"""

import math

import numpy as np
from scipy.optimize import minimize_scalar

from spreadclock import spur

# Shortest record of divider edges that the phase tone measurement takes
MINIMUM_RECORD = 1024


def _times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a list of times")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _moment(value, name):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float, np.floating)):
        raise ValueError(f"{name} = {value!r} is not a time")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value} is not finite")
    return float(value)


def first_after(times, moment, name):
    """First of `times` at or after `moment`; ValueError when there is none."""
    times = _times(times, name)
    later = times[times >= moment]
    if later.size == 0:
        raise ValueError(f"no {name} at or after {moment * 1e6:.3f} us")
    return float(later.min())


def lock_time(enabled, lock_rises):
    """Time from en to the first rise of the lock flag after it (s)."""
    enabled = _moment(enabled, "en time")
    return first_after(lock_rises, enabled, "lock flag rise") - enabled


def worst_delay(causes, effects, name, scale=1.0):
    """Worst delay from each cause to the first effect at or after it, divided by scale.

    causes and effects are lists of times; returns (worst, all delays).
    """
    causes = _times(causes, f"{name} causes")
    if causes.size == 0:
        raise ValueError(f"no {name} events")
    if not scale > 0:
        raise ValueError(f"scale {scale} must be positive")
    delays = np.array([first_after(effects, cause, name) - cause for cause in causes]) / scale
    return float(delays.max()), delays


def holdover_drift(times, frequencies, loss, span):
    """Largest |f - f_loss| / f_loss over `span` after `loss`.

    times and frequencies are the VCO frequency at each divider edge. f_loss
    is the last sample before `loss`. The samples must cover the whole span,
    with no gap longer than a tenth of it.
    """
    times = _times(times, "holdover times")
    frequencies = np.asarray(frequencies, dtype=float)
    loss = _moment(loss, "loss time")
    if frequencies.shape != times.shape:
        raise ValueError("holdover times and frequencies differ in length")
    if not np.all(np.isfinite(frequencies)) or not np.all(frequencies > 0):
        raise ValueError("holdover frequencies hold a value that is not a positive number")
    if np.any(np.diff(times) <= 0):
        raise ValueError("holdover times must rise strictly")
    before = np.nonzero(times < loss)[0]
    if before.size == 0:
        raise ValueError("no frequency sample before the loss")
    inside = (times >= loss) & (times <= loss + span)
    window = times[inside]
    if window.size == 0 or window[-1] < loss + 0.9 * span:
        raise ValueError(f"the samples do not cover {span * 1e6:.1f} us after the loss")
    if np.max(np.diff(np.concatenate(([loss], window, [loss + span])))) > 0.1 * span:
        raise ValueError("the holdover samples have a gap")
    reference = frequencies[before[-1]]
    return float(np.max(np.abs(frequencies[inside] / reference - 1)))


def period_frequencies(rise_times, ratios):
    """Mean VCO frequency over each divider period and the period's middle.

    ratios[k] is the count of the period that ends at rise_times[k], so the
    first ratio is not used.
    """
    rise_times = _times(rise_times, "rise times")
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != rise_times.shape or rise_times.size < 3:
        raise ValueError("need one ratio for each rising edge, three or more")
    spans = np.diff(rise_times)
    if np.any(spans <= 0):
        raise ValueError("rise times must rise strictly")
    return 0.5 * (rise_times[1:] + rise_times[:-1]), ratios[1:] / spans


def triangle_wave(phase):
    """Unit triangle of period 1: +1 at whole phases, -1 half way between."""
    fraction = np.mod(phase, 1.0)
    return 4 * np.abs(fraction - 0.5) - 1


def fit_triangle(times, values, period):
    """Least-squares triangle of known period; returns (centre, amplitude, phase, rms residual)."""
    times = _times(times, "triangle times")
    values = np.asarray(values, dtype=float)
    if values.shape != times.shape or not np.all(np.isfinite(values)):
        raise ValueError("triangle values are missing, garbled or not one per time")
    if times.size < 16 or times[-1] - times[0] < 0.95 * period:
        raise ValueError("the samples cover less than one triangle period")

    def residual(phase):
        basis = np.column_stack((np.ones_like(times), triangle_wave(times / period - phase)))
        coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
        return basis @ coefficients - values, coefficients

    # Search the phase coarsely, then refine it
    grid = np.linspace(0.0, 0.5, 101)
    costs = [np.sum(residual(phase)[0] ** 2) for phase in grid]
    best = grid[int(np.argmin(costs))]
    refined = minimize_scalar(lambda phase: np.sum(residual(phase)[0] ** 2),
                              bounds=(best - 0.01, best + 0.01), method="bounded",
                              options={"xatol": 1e-7})
    phase = float(refined.x)
    error, (centre, amplitude) = residual(phase)
    if amplitude < 0:
        phase, amplitude = phase + 0.5, -amplitude
    return float(centre), float(amplitude), float(np.mod(phase, 1.0)), float(np.sqrt(np.mean(error ** 2)))


def triangle_deviation(rise_times, ratios, period, depth):
    """RMS deviation of the per-period frequency from a fitted triangle, as a share of depth.

    Returns (share, fitted peak-to-peak depth).
    """
    if not depth > 0:
        raise ValueError(f"depth {depth} must be positive")
    middles, frequencies = period_frequencies(rise_times, ratios)
    _, amplitude, _, rms = fit_triangle(middles, frequencies, period)
    return rms / depth, 2 * amplitude


def phase_deviation(rise_times, ratios, carrier_hz):
    """VCO phase deviation (rad) at each divider rising edge.

    The VCO has run the sum of the ratios up to rise_times[k] when that edge
    comes, so its phase there is that count less carrier_hz times the edge's
    time. The mean and a linear trend are taken out against the edge's
    index, the sample grid of the tone measurement, which also removes a
    carrier that is off the loop's mean frequency.
    """
    rise_times = _times(rise_times, "rise times")
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != rise_times.shape:
        raise ValueError(f"{ratios.size} ratios for {rise_times.size} rising edges")
    if rise_times.size < MINIMUM_RECORD:
        raise ValueError(f"a record of {rise_times.size} edges is shorter than {MINIMUM_RECORD}")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError("the ratios hold a value that is not a positive number")
    if np.any(np.diff(rise_times) <= 0):
        raise ValueError("rise times must rise strictly")
    if not (isinstance(carrier_hz, (int, float, np.floating)) and math.isfinite(carrier_hz)
            and carrier_hz > 0):
        raise ValueError(f"carrier {carrier_hz!r} is not a positive frequency")

    # Count from the first edge, so the sum stays small against the carrier term
    cycles = np.cumsum(ratios) - ratios[0]
    deviation = cycles - carrier_hz * (rise_times - rise_times[0])
    index = np.arange(deviation.size)
    deviation -= np.polyval(np.polyfit(index, deviation, 1), index)
    return 2 * math.pi * deviation


def largest_phase_tone(rise_times, ratios, carrier_hz, sample_rate_hz, tones_hz=()):
    """Largest tone (dBc, Hz) of the VCO phase over the band that the record resolves.

    Every FFT bin from spur.RESOLUTION_BINS bins above zero to as far below
    half the sample rate is a candidate, with the listed tones beside them.
    The largest is then measured at its exact frequency within a bin either
    side, so a tone between bins keeps its level.
    """
    deviation = phase_deviation(rise_times, ratios, carrier_hz)
    if not sample_rate_hz > 0:
        raise ValueError(f"sample rate {sample_rate_hz} is not positive")
    size = deviation.size
    bin_hz = sample_rate_hz / size
    lowest = spur.RESOLUTION_BINS * bin_hz
    highest = sample_rate_hz / 2 - lowest
    tones = np.arange(spur.RESOLUTION_BINS, size // 2 - spur.RESOLUTION_BINS + 1) * bin_hz
    listed = np.asarray(tones_hz, dtype=float)
    if listed.size and not np.all(np.isfinite(listed)):
        raise ValueError("a listed tone frequency is not finite")
    listed = listed[(listed >= lowest) & (listed <= highest)]
    level, frequency = spur.largest_tone_dbc(deviation, sample_rate_hz,
                                             np.concatenate((tones, listed)))

    # Refine the frequency within a bin either side
    low, high = max(frequency - bin_hz, lowest), min(frequency + bin_hz, highest)
    refined = minimize_scalar(lambda tone: -spur.tone_dbc(deviation, sample_rate_hz, tone),
                              bounds=(low, high), method="bounded",
                              options={"xatol": 1e-4 * bin_hz})
    if -refined.fun > level:
        level, frequency = -float(refined.fun), float(refined.x)
    return level, frequency


def sweep_words(gain, low=spur.WORD_MIN, high=spur.WORD_MAX):
    """Fractional words of the spur sweep for a calibrated gain (codes a VCO period), rising.

    The spread's bottom, centre and top; two words just above 25.5, whose
    even harmonics fall in band; and, with G the whole part of the gain,
    (k + 0.003)/G and (k + 0.008)/G for every k with k/G inside the range,
    where plain rounding of the code would make a tone.
    """
    if not (isinstance(gain, (int, float, np.floating)) and math.isfinite(gain) and gain >= 1):
        raise ValueError(f"gain {gain!r} is not a number of codes a VCO period")
    whole = math.floor(gain)
    words = {low, 0.5 * (low + high), high, 25.501, 25.504}
    for k in range(math.ceil(whole * (low - 25)), math.floor(whole * (high - 25)) + 1):
        for offset in (0.003, 0.008):
            words.add(25 + (k + offset) / whole)
    fractions = sorted({spur.word_fraction(word) for word in words})
    return [25 + fraction / spur.MODULUS for fraction in fractions
            if low <= 25 + fraction / spur.MODULUS <= high + 0.5 / spur.MODULUS]


def events_between(events, first, last):
    """Events of a record that lie from `first` to `last`, as (time, name) in time order.

    events maps each name to the list of times at which it happened.
    """
    first, last = _moment(first, "window start"), _moment(last, "window end")
    if not last > first:
        raise ValueError(f"window from {first * 1e6:.3f} us to {last * 1e6:.3f} us is empty")
    if not isinstance(events, dict):
        raise ValueError("events must map each name to its times")
    found = []
    for name, times in events.items():
        times = _times(times, f"{name} times")
        found += [(float(moment), name) for moment in times if first <= moment <= last]
    return sorted(found)


def count_error(ratios, word):
    """VCO periods that a record of ratios counted beyond `word` times its length."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size == 0:
        raise ValueError("the ratios must be a list of one or more counts")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0) or np.any(ratios != np.round(ratios)):
        raise ValueError("the ratios hold a value that is not a whole positive count")
    if not (isinstance(word, (int, float, np.floating)) and math.isfinite(word) and word > 0):
        raise ValueError(f"word {word!r} is not a positive number")
    return float(ratios.sum() - word * ratios.size)
