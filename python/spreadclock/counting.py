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


def divider_timing(vco_edges, rises, falls, ratios):
    """Return the divider's delay behind the VCO for each ratio and its high time.

    A delay is the time from a divider rising edge back to the VCO edge
    before it, taken on a circle about the mean, so edges on either side of
    a VCO edge stay together. ratios[i] is the ratio of the period that ends
    at rises[i + 1]; a ratio that never occurs takes the mean delay.
    """
    vco = check_edges(vco_edges, minimum=2, what="VCO edge")
    rises = check_edges(rises, minimum=2, what="divider rising edge")
    falls = check_edges(falls, minimum=1, what="divider falling edge")
    ratios = np.asarray(ratios)
    if ratios.shape != (rises.size - 1,):
        raise ValueError(f"{ratios.size} ratios given for {rises.size - 1} divider periods")
    if not np.all(np.isfinite(ratios.astype(float))) or np.any(ratios != np.round(ratios)):
        raise ValueError("ratios must be whole numbers")
    if vco[0] >= rises[0]:
        raise ValueError("no VCO edge comes before the first divider edge")
    period = float(np.median(np.diff(vco)))

    # Take each edge's lag behind its VCO edge about the circular mean
    before = vco[np.searchsorted(vco, rises, side="right") - 1]
    angle = 2 * np.pi * (rises - before) / period
    mean = (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0 * period
    lag = (rises - before) % period
    delay = mean + (lag - mean + period / 2) % period - period / 2

    # Average the delay of each ratio's closing edge
    closing = delay[1:]
    delays = {}
    for ratio in range(24, 28):
        chosen = closing[ratios == ratio]
        delays[ratio] = float(np.mean(chosen)) if chosen.size else float(np.mean(closing))
    seen = [float(np.mean(closing[ratios == ratio])) for ratio in np.unique(ratios)]

    # Measure how long the output stays high
    following = np.searchsorted(falls, rises, side="right")
    usable = following < falls.size
    high = falls[following[usable]] - rises[usable]
    ending = np.append(rises[1:], rises[-1] + np.median(np.diff(rises)))[usable]
    high = high[falls[following[usable]] < ending]
    if high.size == 0:
        raise ValueError("no divider falling edge lies inside a divider period")
    high_s = float(np.median(high))
    return {"delays": delays, "spread": float(np.ptp(seen)), "high_s": high_s,
            "high_cycles": int(round(high_s / period)), "period": period}
