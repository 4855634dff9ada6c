"""Model against transistor response"""

import numpy as np


def _response(values, name):
    try:
        response = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the {name} response is not a list of numbers: {error}") from None
    if response.ndim != 1 or response.size == 0:
        raise ValueError(f"the {name} response must be a non-empty 1-D list, not shape {response.shape}")
    if not np.all(np.isfinite(response)):
        raise ValueError(f"the {name} response holds NaN or infinite values")
    return response


def step_error_pct(model, transistor):
    """Return the peak difference of two per-cycle error responses in percent.

    The responses are compared cycle by cycle, and the difference's peak
    magnitude is taken over the transistor response's peak magnitude.
    """
    model = _response(model, "model")
    transistor = _response(transistor, "transistor")
    if model.size != transistor.size:
        raise ValueError(f"the model gives {model.size} cycles and the transistors {transistor.size}")
    peak = float(np.max(np.abs(transistor)))
    if peak == 0:
        raise ValueError("the transistor response is zero throughout")
    return float(np.max(np.abs(model - transistor)) / peak * 100)


def pair_table(codes, skews, count=256):
    """Return the reference path's delay a code from the pair's skew at a few codes.

    The skew is the reference path's delay minus the divider path's. It is
    taken piecewise linear between the measured codes and along the end
    segments beyond them, and shifted so that the shortest delay is zero.
    The whole skew goes on the reference path, and the divider path takes
    no code-dependent delay, so the model sees the skew's even part too.
    """
    codes = np.asarray(codes, dtype=float)
    skews = np.asarray(skews, dtype=float)
    if codes.ndim != 1 or codes.shape != skews.shape or codes.size < 2:
        raise ValueError("the pair needs its skew at two or more codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(skews))):
        raise ValueError("the pair's codes or skews hold NaN or infinite values")
    if np.any(np.diff(codes) <= 0):
        raise ValueError("the pair's codes must rise")

    # Interpolate, then extend the end segments
    every = np.arange(count, dtype=float)
    skew = np.interp(every, codes, skews)
    below = every < codes[0]
    above = every > codes[-1]
    skew[below] = skews[0] + (every[below] - codes[0]) * (skews[1] - skews[0]) / (codes[1] - codes[0])
    skew[above] = skews[-1] + (every[above] - codes[-1]) * (skews[-1] - skews[-2]) / (codes[-1] - codes[-2])
    return skew - skew.min()


def word_line(voltages, frequencies, low_word, high_word, f_ref):
    """Return (voltage, frequency, slope) of the line through a tuning curve at two words.

    The curve is piecewise linear through its points, as the behavioural
    oscillator follows it. The line passes the curve where it runs at each
    word, so its slope is the curve's local slope when both lie on one
    segment. The voltage and frequency returned are those of high_word.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 1 or voltages.shape != frequencies.shape or voltages.size < 2:
        raise ValueError("a tuning curve needs two or more points")
    if np.any(np.diff(voltages) <= 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError("the tuning curve must rise with its voltage")
    if not low_word < high_word:
        raise ValueError(f"word {low_word} must lie under {high_word}")
    targets = np.array([low_word, high_word]) * f_ref
    if targets[0] < frequencies[0] or targets[1] > frequencies[-1]:
        raise ValueError(f"words {low_word} and {high_word} are not both on the tuning curve")
    low, high = np.interp(targets, frequencies, voltages)
    return float(high), float(targets[1]), float((targets[1] - targets[0]) / (high - low))
