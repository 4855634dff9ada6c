"""Manual sequence: control timing and output phases"""

import re

import numpy as np

from spreadclock import edges

CONTROLS = ("bias_pd", "cp_hold", "cp_preset", "out_en")
ENABLED = {"bias_pd": 0, "cp_hold": 0, "cp_preset": 0, "out_en": 1}
EDGE = re.compile(r"edge (\w+) ([01]) ([0-9.]+)")


def read_edges(text):
    """Return the edges that the manual testbench printed, as (name, level, time in s).

    Every line that starts with 'edge' must parse, and the run must have
    reached its end.
    """
    found = []
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("edge"):
            match = EDGE.fullmatch(line)
            if match is None:
                raise ValueError(f"unreadable edge line: {line!r}")
            found.append((match[1], int(match[2]), float(match[3]) * 1e-9))
        elif line == "manual_tb done":
            done = True
    if not done:
        raise ValueError("the manual testbench did not reach its end")
    times = [time for _, _, time in found]
    if times != sorted(times):
        raise ValueError("the edge times go back")
    return found


def _enable_edge(found, level):
    """Return the time of the single en edge to level."""
    times = [time for name, value, time in found if name == "en" and value == level]
    if len(times) != 1:
        raise ValueError(f"expected one edge of en to {level}, found {len(times)}")
    return times[0]


def _switched(found, start, stop, levels):
    """Return each control's single edge to its level in [start, stop), by name."""
    result = {}
    for name in CONTROLS:
        inside = [(value, time) for control, value, time in found
                  if control == name and start <= time < stop]
        if len(inside) != 1 or inside[0][0] != levels[name]:
            raise ValueError(f"{name} should switch once to {levels[name]} between "
                             f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns, found {inside}")
        result[name] = inside[0][1]
    return result


def sequence_timing(found):
    """Return the controls' times in the enable and in the disable, from the first control edge of each.

    Each control must switch exactly once while en is high and once after
    it falls, to the levels of the manual run and back.
    """
    rise, fall = _enable_edge(found, 1), _enable_edge(found, 0)
    if fall <= rise:
        raise ValueError("en falls before it rises")
    enable = _switched(found, rise, fall, ENABLED)
    disable = _switched(found, fall, np.inf, {name: 1 - level for name, level in ENABLED.items()})
    timing = {}
    for phase, times in (("enable", enable), ("disable", disable)):
        first = min(times.values())
        timing[phase] = {name: time - first for name, time in times.items()}
    return timing


def crossings(t, v, level):
    """Return the times of every crossing of level, rising and falling, in order."""
    edges.check_trace(t, v)
    found = []
    for rising in (True, False):
        try:
            found.append(edges.crossings(t, v, level, rising=rising))
        except ValueError:
            pass
    return np.sort(np.concatenate(found)) if found else np.array([])


def shortest_phase(t, v, level, after):
    """Return the shortest high or low phase that starts at or after a time, and its start.

    A phase lies between two successive crossings of level, so the partial
    phases at the ends of the trace are not counted.
    """
    times = crossings(t, v, level)
    times = times[times >= after]
    if times.size < 2:
        raise ValueError(f"fewer than two crossings of {level:g} after {after * 1e9:.2f} ns, so no whole phase")
    widths = np.diff(times)
    worst = int(np.argmin(widths))
    return float(widths[worst]), float(times[worst])


def crossings_after(t, v, level, after):
    """Return the number of crossings of level after a time."""
    return int(np.count_nonzero(crossings(t, v, level) > after))


def swing(t, v, start, stop):
    """Return the span of v over [start, stop]."""
    t, v = edges.check_trace(t, v)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"no samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(np.ptp(v[inside]))
