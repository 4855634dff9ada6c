"""Divider count check"""

import numpy as np

from .edges import check_edges


def edge_counts(vco_edges, div_edges):
    """Return the VCO rising edges in each divider period.

    Each divider edge follows the VCO edge that caused it by a delay that
    can lie near a whole number of VCO periods and wander by a few ps with
    the ratio sequence. Counting from the divider edge itself would then move
    a VCO edge from one period to the next, so each period starts half a VCO
    period before the VCO edge that caused its divider edge.
    """
    vco = check_edges(vco_edges, minimum=2, what="VCO edge")
    div = check_edges(div_edges, minimum=2, what="divider edge")
    period = float(np.median(np.diff(vco)))
    if not (vco[0] < div[0] - period and vco[-1] >= div[-1]):
        raise ValueError("the VCO edges do not cover every divider period")

    # Find the mean lag of the divider edges behind the VCO edges, on a circle
    before = vco[np.searchsorted(vco, div, side="right") - 1]
    angle = 2 * np.pi * (div - before) / period
    lag = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0
    starts = div - (lag + 0.5) * period
    return np.diff(np.searchsorted(vco, starts, side="left"))


def count_errors(vco_edges, div_edges, ratios):
    """Return how many divider periods hold a VCO edge count other than their ratio.

    ratios[i] is the modulator's ratio for the period from div_edges[i]
    to div_edges[i + 1].
    """
    ratios = np.asarray(ratios)
    counts = edge_counts(vco_edges, div_edges)
    if ratios.shape != counts.shape:
        raise ValueError(f"{ratios.size} ratios given for {counts.size} divider periods")
    if not np.issubdtype(ratios.dtype, np.integer):
        if not np.all(np.isfinite(ratios)) or np.any(ratios != np.round(ratios)):
            raise ValueError("ratios must be whole numbers")
    return int(np.count_nonzero(counts != ratios))
