"""Reference schedules and figures of the logic bench"""

from dataclasses import dataclass

import numpy as np

REFERENCE_PERIOD = 8e-9


@dataclass(frozen=True)
class Interruption:
    """A stop of the reference and its return.

    The clock is held from `stop` on, and its first rising edge after the
    return is at `back`, from which it runs at the nominal frequency times
    (1 + offset).
    """

    stop: float
    back: float
    offset: float = 0.0


def reference_edges(first_edge, end, period=REFERENCE_PERIOD, interruptions=(), dropped=()):
    """Rising edges of clk_ref from first_edge to end, with stops, returns and dropped edges."""
    if not period > 0.0 or not end > first_edge:
        raise ValueError("the schedule needs a positive period and an end after its first edge")
    ordered = sorted(interruptions, key=lambda item: item.stop)
    for interruption in ordered:
        if not interruption.back > interruption.stop:
            raise ValueError(f"return at {interruption.back} is not after the stop at {interruption.stop}")
    for before, after in zip(ordered, ordered[1:]):
        if after.stop <= before.back:
            raise ValueError("interruptions overlap")

    # Run each stretch at its own period until the next stop
    edges = []
    start, stretch_period = first_edge, period
    for interruption in [*ordered, None]:
        stop = end if interruption is None else min(interruption.stop, end)
        count = int(np.floor((stop - start) / stretch_period - 1e-9)) + 1 if stop > start else 0
        edges.append(start + stretch_period * np.arange(max(count, 0)))
        if interruption is None or interruption.back >= end:
            break
        start = interruption.back
        stretch_period = period / (1.0 + interruption.offset)
    schedule = np.concatenate(edges) if edges else np.zeros(0)
    schedule = schedule[schedule < end]

    # Remove the dropped edges
    if len(dropped):
        keep = np.ones(len(schedule), dtype=bool)
        for time in dropped:
            index = int(np.argmin(np.abs(schedule - time)))
            if abs(schedule[index] - time) > 0.25 * period:
                raise ValueError(f"no reference edge near {time} to drop")
            keep[index] = False
        schedule = schedule[keep]
    return np.ascontiguousarray(schedule, dtype=np.float64)


def stop_at_phase(first_edge, after, phase, period=REFERENCE_PERIOD):
    """Time at `phase` of a reference period, in the first period that starts at or after `after`."""
    count = np.ceil((after - first_edge) / period - 1e-9)
    return first_edge + (count + phase) * period


def return_at_phase(first_edge, after, phase, period=REFERENCE_PERIOD):
    """First time at or after `after` that lies at `phase` of the nominal reference grid."""
    count = np.ceil((after - first_edge) / period - phase - 1e-9)
    return first_edge + (count + phase) * period


def clock_transitions(edges, period=REFERENCE_PERIOD, interruptions=()):
    """Levels to drive onto clk_ref: (time, level) pairs, a rising edge at each schedule edge.

    The clock falls half a period after each edge. A stop in the high half of
    a period leaves the clock high, and the clock then falls half a period
    before its first edge after the return.
    """
    stops = sorted(item.stop for item in interruptions)
    transitions = []
    for index, edge in enumerate(edges):
        following = edges[index + 1] if index + 1 < len(edges) else np.inf
        gap = following - edge
        if gap < 1.5 * period:
            transitions += [(edge, 1), (edge + 0.5 * gap, 0)]
            continue

        # Hold the level the stop found, or fall at the end of a dropped edge's period
        stop = next((time for time in stops if edge <= time < following), None)
        transitions.append((edge, 1))
        if stop is None or stop >= edge + 0.5 * period:
            transitions.append((edge + 0.5 * period, 0))
        elif np.isfinite(following):
            transitions.append((following - 0.5 * period, 0))
    return transitions


def delay_in_periods(cause, effect, period=REFERENCE_PERIOD):
    """Delay from cause to effect in reference periods (NaN when the effect never came)."""
    if effect is None or not np.isfinite(effect):
        return float("nan")
    return (effect - cause) / period


def first_at_or_after(times, moment):
    """First time in times at or after moment, or None."""
    later = [time for time in times if time >= moment]
    return min(later) if later else None


def window_means(values, length):
    """Means of whole windows of `length` values."""
    values = np.asarray(values, dtype=float)
    count = len(values) // length
    if count == 0:
        raise ValueError(f"fewer than {length} values")
    return values[:count * length].reshape(count, length).mean(axis=1)


def mean_vco_frequency(rise_times, ratios):
    """VCO frequency from the divider's rising edges and the ratio of each period between them."""
    rise_times = np.asarray(rise_times, dtype=float)
    ratios = np.asarray(ratios, dtype=float)
    if len(rise_times) < 2 or len(ratios) != len(rise_times) - 1:
        raise ValueError("need one ratio for each period between rising edges")
    return ratios.sum() / (rise_times[-1] - rise_times[0])


def band_segments(bands, lengths_from=None):
    """Runs of equal band codes: (band, first index, length)."""
    segments = []
    for index, band in enumerate(bands):
        if segments and segments[-1][0] == band:
            segments[-1][2] += 1
        else:
            segments.append([band, index, 1])
    return [tuple(segment) for segment in segments]


def search_decisions(segments, frequency_of, target, window=256, refine_window=1024, shortest=128):
    """Each measured band and whether the search then moved the right way.

    A band measured slower than the target must be followed by a faster one
    (a higher code), a faster band by a slower one (a lower code). Segments
    shorter than `shortest` divider cycles were not measured and are skipped.
    A band within one count of its window (1/window of the target, 1/refine_window
    for the refinement's longer windows) can read either way, and its
    decision is returned with None.
    """
    measured = [segment for segment in segments if segment[2] >= shortest]
    decisions = []
    for (band, _, length), (following, _, _) in zip(measured, measured[1:]):
        deviation = frequency_of(band) / target - 1
        resolution = 1 / (refine_window if length >= refine_window else window)
        slow = deviation < 0
        right = following > band if slow else following < band
        if abs(deviation) <= resolution:
            right = None
        decisions.append((band, following, "slow" if slow else "fast", right))
    return decisions


def nearest_band_error(frequencies, band, target, resolution):
    """How much farther the chosen band lies from the target than the nearest band, less the resolution.

    Zero or below means the band is the nearest one, or ties with it within
    the resolution of the refinement's count.
    """
    errors = np.abs(np.asarray(frequencies, dtype=float) - target)
    return float(errors[band] - errors.min() - resolution)


def plan_interruptions(first_edge, period, moments, stop_phases, return_phases, offsets, hold):
    """Stops and returns placed on the running reference, one after another.

    Stop k comes at stop_phases[k] of the first period that begins at or
    after moments[k], counted on the edges as they run after the returns
    before it. Its return comes at return_phases[k] of that same grid, at
    least `hold` after the stop, with the frequency offset offsets[k]. Each
    item is (Interruption, time of the first missing edge).
    """
    plan = []
    grid_start, grid_period = first_edge, period
    for moment, stop_phase, return_phase, offset in zip(moments, stop_phases, return_phases, offsets,
                                                        strict=True):
        if moment <= grid_start:
            raise ValueError(f"stop at {moment} s comes before the reference runs again")
        stop = stop_at_phase(grid_start, moment, stop_phase, grid_period)
        last_edge = stop - stop_phase * grid_period
        missing = last_edge + grid_period if stop_phase > 0 else last_edge
        back = return_at_phase(grid_start, stop + hold, return_phase, grid_period)
        plan.append((Interruption(stop=stop, back=back, offset=offset), missing))
        grid_start, grid_period = back, period / (1.0 + offset)
    return plan
