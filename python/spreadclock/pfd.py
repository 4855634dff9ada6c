"""PFD input time error"""

import numpy as np

from .edges import check_edges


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
