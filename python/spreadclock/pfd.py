"""PFD input time error"""

import numpy as np

from .edges import check_edges, check_trace


def time_error(ref_edges, div_edges):
    """Return divider minus reference edge time for every reference edge.

    Each reference edge is paired with the nearest divider edge, which must
    lie within half a reference period. A reference edge without a partner,
    a divider edge used twice, or an extra divider edge inside the span
    raises, because each of these is a slipped or missing cycle.
    """
    ref = check_edges(ref_edges, minimum=2, what="reference edge")
    div = check_edges(div_edges, minimum=1, what="divider edge")
    half = np.median(np.diff(ref)) / 2

    # Pick the nearer of the two neighbouring divider edges
    after = np.clip(np.searchsorted(div, ref), 0, div.size - 1)
    before = np.clip(after - 1, 0, div.size - 1)
    nearer = np.where(np.abs(div[before] - ref) <= np.abs(div[after] - ref), before, after)
    errors = div[nearer] - ref

    lonely = np.flatnonzero(np.abs(errors) >= half)
    if lonely.size:
        raise ValueError(
            f"reference cycle {lonely[0]} at {ref[lonely[0]]:.4e} s has no divider edge "
            f"within half a period ({lonely.size} such cycles)")
    if np.unique(nearer).size != nearer.size:
        raise ValueError("one divider edge pairs with two reference edges")

    inside = np.count_nonzero((div > ref[0] - half) & (div < ref[-1] + half))
    if inside != ref.size:
        raise ValueError(
            f"{inside} divider edges fall among {ref.size} reference edges, so a cycle slipped")
    return errors


def worst_abs_last(errors, n=16):
    """Return the largest magnitude among the last n time errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < n:
        raise ValueError(f"{errors.size} time errors given, at least {n} needed")
    tail = errors[-n:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("time errors hold NaN or infinite values")
    return float(np.max(np.abs(tail)))


def window_trend(errors, n=16):
    """Return the mean of the later half of the last n errors minus that of the earlier half."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < n or n < 2 or n % 2:
        raise ValueError(f"{errors.size} time errors given for an even window of {n}")
    tail = errors[-n:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("time errors hold NaN or infinite values")
    return float(np.mean(tail[n // 2:]) - np.mean(tail[:n // 2]))


def holds_still(errors, n, limit, trend):
    """Return whether the last n errors lie within limit and trend by at most trend."""
    return worst_abs_last(errors, n) <= limit and abs(window_trend(errors, n)) <= trend


def tuning_steps(t, vtune, before, after):
    """Return the tuning voltage change across each cycle's pump pulse.

    before and after are the times just ahead of each cycle's first PFD edge
    and just past the end of its pump pulse.
    """
    t, vtune = check_trace(t, vtune)
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.ndim != 1 or before.shape != after.shape or before.size == 0:
        raise ValueError("before and after must be equal, non-empty lists of times")
    if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))):
        raise ValueError("step times hold NaN or infinite values")
    if np.any(after <= before):
        raise ValueError("a step ends before it starts")
    if before.min() < t[0] or after.max() > t[-1]:
        raise ValueError("step times fall outside the trace")
    return np.interp(after, t, vtune) - np.interp(before, t, vtune)


def correction_correlation(steps, errors):
    """Return the correlation of each cycle's tuning step with its PFD error.

    The error is divider minus reference time, so a late divider gives a
    positive error, and a loop with positive VCO gain corrects it by raising
    the tuning voltage: the right sign is then a positive correlation.
    """
    steps = np.asarray(steps, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if steps.ndim != 1 or steps.shape != errors.shape:
        raise ValueError(f"{steps.size} steps given for {errors.size} errors")
    if steps.size < 3:
        raise ValueError(f"{steps.size} cycles given, at least 3 needed")
    if not (np.all(np.isfinite(steps)) and np.all(np.isfinite(errors))):
        raise ValueError("steps or errors hold NaN or infinite values")
    if np.ptp(steps) == 0 or np.ptp(errors) == 0:
        raise ValueError("steps or errors do not vary, so they have no correlation")
    return float(np.corrcoef(steps, errors)[0, 1])


def held_zeros(errors_late, charges_late, errors_early, charges_early):
    """Return the zero-charge error of each cycle from two held errors.

    The two runs hold the divider late (positive error) and early. Each
    cycle's zero is where the line through the two runs' charges of that
    cycle crosses zero.
    """
    arrays = [np.asarray(a, dtype=float) for a in
              (errors_late, charges_late, errors_early, charges_early)]
    if any(a.ndim != 1 or a.shape != arrays[0].shape for a in arrays) or arrays[0].size == 0:
        raise ValueError("held errors and charges are not four equal, non-empty lists")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ValueError("held errors or charges hold NaN or infinite values")
    late, q_late, early, q_early = arrays
    if np.any(late <= 0) or np.any(early >= 0):
        raise ValueError("the held errors are not one late and one early")
    if np.any(q_late <= q_early):
        raise ValueError("the late run does not carry more charge than the early one")
    return late - q_late * (late - early) / (q_late - q_early)


def settled_zero(zeros, span=8, limit=0.2e-12):
    """Return the last zero once it has moved less than limit over span cycles."""
    zeros = np.asarray(zeros, dtype=float)
    if zeros.ndim != 1 or zeros.size <= span:
        raise ValueError(f"{zeros.size} cycles given, more than {span} needed")
    if not np.all(np.isfinite(zeros)):
        raise ValueError("zeros hold NaN or infinite values")
    moved = abs(zeros[-1] - zeros[-1 - span])
    if moved >= limit:
        raise ValueError(f"the zero still moved {moved * 1e12:.3f} ps over the last {span} cycles")
    return float(zeros[-1])


def worst(values):
    """Return the value with the largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to choose the worst from")
    return float(values[np.argmax(np.abs(values))])
