"""DTC pair delay table"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 256
VECTORS = ("v(ref_in)", "v(ref_out)", "v(div_in)", "v(div_out)", "i(vpair)")
F_VCO = 3.2e9
WORD_MIN = 25.472
WORD_MAX = 25.6

# An edge later than this after its input belongs to no code.
LONGEST_DELAY_S = 4e-9

# Codes of the step periods after the sweep, each set 2.5 ns into the period before
STEP_CODES = (0, 255, 0, 127, 128, 127, 255, 128, 0)
PERIODS = CODES + len(STEP_CODES)


@dataclass(frozen=True)
class DelayTable:
    """Delays of both paths at each pair code c, and the mean supply power."""

    delay_ref_s: np.ndarray
    delay_div_s: np.ndarray
    power_w: float

    @property
    def differential_s(self):
        return self.delay_ref_s - self.delay_div_s


@dataclass(frozen=True)
class StepCase:
    """Differential delay of each step period, and extra edges of every period on each path."""

    differential_s: np.ndarray
    extra_ref: np.ndarray
    extra_div: np.ndarray


def read_sweep(path):
    """Return time and the named vectors of the sweep's wrdata file.

    ngspice writes several points at one printed time where it cuts the
    step at a breakpoint, so only the first of equal times is kept.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no sweep data at {path}")
    with open(path) as handle:
        header = handle.readline().split()
    if header != ["time", *VECTORS]:
        raise ValueError(f"{path}: header {header} is not time and {VECTORS}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape} values do not match the header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or infinite values")

    # Keep strictly increasing time
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    data = data[keep]
    return data[:, 0], dict(zip(VECTORS, data[:, 1:].T))


def rising_crossings(time, value, level):
    """Return the times where value rises through level, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.flatnonzero(below & above)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges_per_period(starts, ends, stop):
    """Return the output edges that follow each input edge, one list an input period.

    A period runs from its input edge to the next one, and the last one to stop.
    """
    bounds = np.append(starts, stop)
    return [ends[(ends >= bounds[i]) & (ends < bounds[i + 1])] for i in range(starts.size)]


def path_edges(time, source, output, level, name):
    """Return the first output edge's delay and the extra edges of every input period.

    Raises unless the sweep and the steps gave exactly their input edges and
    every input edge came out, in time.
    """
    starts = rising_crossings(time, source, level)
    if starts.size != PERIODS:
        raise ValueError(f"{name}: {starts.size} input edges, expected {PERIODS}")
    periods = edges_per_period(starts, rising_crossings(time, output, level), time[-1])
    lost = [i for i, edges in enumerate(periods) if edges.size == 0]
    if lost:
        raise ValueError(f"{name}: no output edge in {len(lost)} periods, first at period {lost[0]}")
    delays = np.array([edges[0] for edges in periods]) - starts
    if not np.all(delays < LONGEST_DELAY_S):
        worst = int(np.argmax(delays))
        raise ValueError(f"{name}: delay {delays[worst]:.3e} s at edge {worst} is out of range")
    extra = np.array([edges.size - 1 for edges in periods])
    return starts, delays, extra


def read_run(path, vdd):
    """Return the delay table and the step case of the bench's wrdata file."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} is not positive")
    time, wave = read_sweep(path)
    level = vdd / 2
    starts, delay_ref, extra_ref = path_edges(
        time, wave["v(ref_in)"], wave["v(ref_out)"], level, "reference path")
    _, delay_div, extra_div = path_edges(
        time, wave["v(div_in)"], wave["v(div_out)"], level, "divider path")

    # Average the supply current over the sweep, trapezoid by trapezoid
    sweep = time <= starts[CODES]
    current = -wave["i(vpair)"][sweep]
    span = time[sweep][-1] - time[0]
    power = vdd * np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time[sweep])) / span
    if not (math.isfinite(power) and power > 0):
        raise ValueError(f"supply power {power} W is not positive")
    table = DelayTable(delay_ref[:CODES], delay_div[:CODES], float(power))

    steps = StepCase(delay_ref[CODES:] - delay_div[CODES:], extra_ref, extra_div)
    return table, steps


def from_wrdata(path, vdd):
    """Build the delay table from the bench's wrdata file."""
    return read_run(path, vdd)[0]


def step_figures(table, steps):
    """Return the extra output edges and the worst delay error of the step case.

    Each step period's differential delay is compared with the sweep's at the
    same code, which shows that the latched code reached both paths.
    """
    expected = table.differential_s[list(STEP_CODES)]
    error = steps.differential_s - expected
    if not np.all(np.isfinite(error)):
        raise ValueError("step case delays hold NaN")

    # Fail a step period that took another code, which is off by at least a step
    step = (table.differential_s[-1] - table.differential_s[0]) / (CODES - 1)
    worst = int(np.argmax(np.abs(error)))
    if not abs(error[worst]) < step / 2:
        raise ValueError(f"step period {CODES + worst} is {error[worst] * 1e12:.2f} ps off the sweep "
                         f"at code {STEP_CODES[worst]}, more than half a {step * 1e12:.2f} ps step")
    return {
        "extra_edges": int(np.sum(steps.extra_ref) + np.sum(steps.extra_div)),
        "step_error_ps": float(abs(error[worst]) * 1e12),
        "step_worst_period": CODES + worst,
    }


def write_csv(table, path):
    """Write code, delay_ref_s and delay_div_s, one row a code."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ref_s", "delay_div_s"])
        for code in range(CODES):
            writer.writerow([code, f"{table.delay_ref_s[code]:.6e}", f"{table.delay_div_s[code]:.6e}"])


def read_csv(path):
    """Read a table written by write_csv, with the power left unknown."""
    rows = list(csv.DictReader(open(path, newline="")))
    if [int(row["code"]) for row in rows] != list(range(CODES)):
        raise ValueError(f"{path}: codes are not 0 to {CODES - 1}")
    delay_ref = np.array([float(row["delay_ref_s"]) for row in rows])
    delay_div = np.array([float(row["delay_div_s"]) for row in rows])
    return DelayTable(delay_ref, delay_div, math.nan)


def figures(table):
    """Return range, mean step, INL after a straight-line fit, cubic part and power."""
    codes = np.arange(CODES)
    differential = table.differential_s
    if not np.all(np.isfinite(differential)):
        raise ValueError("delay table holds NaN")
    span = differential[-1] - differential[0]
    if not span > 0:
        raise ValueError(f"differential range {span:.3e} s is not positive")
    step = span / (CODES - 1)

    # Fit a straight line, then a cubic, about the centre code.
    # The cubic figure is the peak of the u^3 term once the line through
    # its end points is taken out, over the whole code range.
    centred = (codes - 128) / 128
    linear = np.polyval(np.polyfit(centred, differential, 1), centred)
    cubic = np.polyfit(centred, differential, 3)
    return {
        "range_ps": span * 1e12,
        "step_ps": step * 1e12,
        "gain": 1 / (F_VCO * step),
        "inl_peak_ps": np.max(np.abs(differential - linear)) * 1e12,
        "cubic_peak_ps": abs(cubic[0]) * 2 / (3 * math.sqrt(3)) * 1e12,
        "power_mw": table.power_w * 1e3,
    }


def spur_words(gain, count=48):
    """Return fractional words to sweep: a uniform grid, near-rational words and rounding points.

    Words just off a fraction p/q put low harmonics in band, and words
    where alpha times the whole gain is near an integer are those where
    plain rounding of the code would make a tone.
    """
    words = set(np.round(np.linspace(WORD_MIN, WORD_MAX, count), 7))
    for q in range(2, 9):
        for p in range(1, q):
            for offset in (-8e-4, 3e-4, 1.1e-3):
                words.add(round(25 + p / q + offset, 7))
    whole = math.floor(gain)
    for k in range(math.ceil(whole * (WORD_MIN - 25)), math.floor(whole * (WORD_MAX - 25)) + 1):
        words.add(round(25 + k / whole + 2e-4, 7))
    return sorted(w for w in words if WORD_MIN <= w <= WORD_MAX)
