"""Threshold crossings and periods"""

import numpy as np


def check_trace(t, v):
    """Return time and value as float arrays, raising if they are unusable."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time {t.shape} and value {v.shape} are not one trace")
    if t.size < 2:
        raise ValueError("a trace needs at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("trace holds NaN or infinite values")
    if not np.all(np.diff(t) > 0):
        raise ValueError("trace time does not increase")
    return t, v


def check_edges(edges, minimum=1, what="edge"):
    """Return edge times as a float array, raising if they are unusable."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{what} times are not a 1-D list")
    if edges.size < minimum:
        raise ValueError(f"{edges.size} {what} times given, {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{what} times hold NaN or infinite values")
    if not np.all(np.diff(edges) > 0):
        raise ValueError(f"{what} times do not increase")
    return edges


def crossings(t, v, level, rising=True):
    """Return the times where v crosses level, interpolated linearly.

    A rising crossing goes from below level to level or above, a falling
    one from above to level or below. No crossing at all raises.
    """
    t, v = check_trace(t, v)
    before, after = v[:-1], v[1:]
    if rising:
        index = np.flatnonzero((before < level) & (after >= level))
    else:
        index = np.flatnonzero((before > level) & (after <= level))
    if index.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g} in the trace")

    share = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index])


def periods(edges):
    """Return the intervals between successive edges."""
    return np.diff(check_edges(edges, minimum=2))


def frequency(edges):
    """Return the mean frequency of an edge train, first to last edge."""
    edges = check_edges(edges, minimum=2)
    return (edges.size - 1) / (edges[-1] - edges[0])
