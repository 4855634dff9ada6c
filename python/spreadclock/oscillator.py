"""Oscillator window agreement"""

import numpy as np

from .edges import check_edges

WINDOW_CYCLES = 30
WINDOW_TOLERANCE = 1e-4


def window_frequencies(rises, cycles=WINDOW_CYCLES, count=2):
    """Return the mean frequencies of the last count windows of cycles periods each, oldest first.

    The windows end at the last rising edge and follow each other without a
    gap, so two windows span 2 * cycles periods.
    """
    if cycles < 1 or count < 1:
        raise ValueError(f"{count} windows of {cycles} cycles asked for")
    rises = check_edges(rises, minimum=cycles * count + 1, what="rising edge")
    ends = rises[rises.size - 1 - cycles * np.arange(count + 1)][::-1]
    return cycles / np.diff(ends)


def window_error(rises, cycles=WINDOW_CYCLES):
    """Return the last window's frequency and its relative change from the window before."""
    earlier, last = window_frequencies(rises, cycles, 2)
    return float(last), float((last - earlier) / last)


def window_table(rows):
    """Return the relative change of frequency for rows of two window lengths, earlier first."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] == 0:
        raise ValueError(f"window rows must be two window lengths each, got shape {rows.shape}")
    if not np.all(np.isfinite(rows)):
        raise ValueError("window rows hold NaN or infinite values")
    if not np.all(rows > 0):
        raise ValueError("a window length is not positive")
    return later_change(1 / rows[:, 0], 1 / rows[:, 1])


def later_change(earlier, later):
    """Return the relative change from the earlier to the later frequency."""
    return (np.asarray(later) - np.asarray(earlier)) / np.asarray(later)


def worst(changes):
    """Return the change of largest magnitude, keeping its sign."""
    changes = np.asarray(changes, dtype=float)
    if changes.ndim != 1 or changes.size == 0 or not np.all(np.isfinite(changes)):
        raise ValueError("no usable window changes")
    return float(changes[np.argmax(np.abs(changes))])
