"""Divider count check"""

import numpy as np

from .edges import check_edges


def edge_counts(vco_edges, div_edges):
    """Return the VCO rising edges in each divider period [div[i], div[i+1])."""
    vco = check_edges(vco_edges, minimum=2, what="VCO edge")
    div = check_edges(div_edges, minimum=2, what="divider edge")
    if not (vco[0] < div[0] and vco[-1] >= div[-1]):
        raise ValueError("the VCO edges do not cover every divider period")
    return np.diff(np.searchsorted(vco, div, side="left"))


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
