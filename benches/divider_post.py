#!/usr/bin/env python3
# Divider sweep post

import glob
import os
import sys

import numpy as np

# Ratios of one pass of the bench's p sequence, in the order the counter gives them
SEQUENCE = (24, 24, 25, 26, 27)
SETTLE = 8e-9
FREQUENCY_TOLERANCE = 0.01
LOOP_RANGE = (2.95e9, 3.45e9)
REPORT_STEP = 3.2e9

BITS = ("v(p3)", "v(p2)", "v(p1)", "v(p0)")
CLOCK_P, CLOCK_N = "v(div_p)", "v(div_n)"

# Retiming flip-flops: data and sampling clock, single-ended or as a differential pair
FLOPS = (
    ("cell 2 clock", "v(xmmd.last)", "v(xmmd.clk2)"),
    ("cell 1 clock", "v(xmmd.xret.qa)", "v(xmmd.clk1)"),
    ("cell 1 CML clock", ("v(xmmd.xret.qb)", "v(xmmd.xret.qb_n)"), ("v(xmmd.cml_n)", "v(xmmd.cml_p)")),
    ("VCO clock", ("v(xmmd.xret.cs_p)", "v(xmmd.xret.cs_n)"), (CLOCK_N, CLOCK_P)),
)
PROBES = tuple(dict.fromkeys(name for _, data, clock in FLOPS for group in (data, clock)
                             for name in (group if isinstance(group, tuple) else (group,))))
COLUMNS = tuple(dict.fromkeys(("time", "v(div_out)", CLOCK_P, CLOCK_N, "i(vmmd)", "step", *BITS, *PROBES)))


def edge_times(time, value, threshold, rising=True):
    """Threshold crossings of a sampled waveform, interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase strictly")

    above = value >= threshold
    if rising is None:
        index = np.nonzero(above[:-1] != above[1:])[0]
    elif rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def cycle_counts(output_edges, input_edges):
    """Input edges in each interval [t_k, t_k+1) between consecutive output edges."""
    output_edges = np.asarray(output_edges, dtype=float)
    input_edges = np.asarray(input_edges, dtype=float)
    if output_edges.size < 2:
        return np.zeros(0, dtype=int)
    positions = np.searchsorted(input_edges, output_edges, side="left")
    return np.diff(positions)


def matches_sequence(counts, sequence):
    """True when the counts run through the cyclic sequence, from any starting point."""
    counts = list(counts)
    period = len(sequence)
    if len(counts) < period:
        return False
    for offset in range(period):
        if all(counts[k] == sequence[(offset + k) % period] for k in range(len(counts))):
            return True
    return False


def high_times(time, value, threshold):
    """Each high phase, from a rising edge to the next falling edge."""
    rises = edge_times(time, value, threshold, rising=True)
    falls = edge_times(time, value, threshold, rising=False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    return np.array(widths)


def ratios_set(time, bits, edges, vdd):
    """Ratio 16 + p held on the p bits (MSB first) at each given time."""
    ratio = np.full(len(edges), 16)
    for weight, bit in zip((8, 4, 2, 1), bits):
        level = np.interp(edges, time, bit)
        ratio += weight * (level > vdd / 2)
    return ratio


def edge_delays(outputs, clock_edges, period):
    """Delay of each output edge from the latest clock edge, folded about the median."""
    outputs = np.asarray(outputs, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    index = np.searchsorted(clock_edges, outputs, side="right") - 1
    if outputs.size == 0 or np.any(index < 0):
        raise ValueError("an output edge comes before the first clock edge")
    delays = outputs - clock_edges[index]
    centre = np.median(delays)
    return centre + (delays - centre + period / 2) % period - period / 2


def sampling_margins(data_edges, clock_edges):
    """Worst setup (edge after minus data) and hold (data minus edge before) of a flip-flop."""
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    inside = (data_edges > clock_edges[0]) & (data_edges < clock_edges[-1]) if clock_edges.size else []
    data_edges = data_edges[inside]
    if data_edges.size == 0:
        raise ValueError("no data edge between two clock edges")
    after = np.searchsorted(clock_edges, data_edges, side="left")
    setup = clock_edges[after] - data_edges
    hold = data_edges - clock_edges[after - 1]
    return float(setup.min()), float(hold.min())


def flop_edges(columns, data, clock, vdd, window):
    """Data crossings (either way) and sampling clock edges of one flip-flop, inside the window."""
    time = columns["time"]
    if isinstance(data, tuple):
        data_edges = edge_times(time, columns[data[0]] - columns[data[1]], 0.0, rising=None)
    else:
        data_edges = edge_times(time, columns[data], vdd / 2, rising=None)
    if isinstance(clock, tuple):
        clock_edges = edge_times(time, columns[clock[0]] - columns[clock[1]], 0.0)
    else:
        clock_edges = edge_times(time, columns[clock], vdd / 2)
    start, stop = window
    data_edges = data_edges[(data_edges >= start) & (data_edges <= stop)]
    clock_edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    return data_edges, clock_edges


def check_run(columns, vdd, sequence=SEQUENCE, settle=SETTLE):
    """Judge one step: counts, frequency, delay, high time, margins and power."""
    for name in COLUMNS:
        if name not in columns:
            raise ValueError(f"run has no column {name}")
    time = columns["time"]
    step = float(columns["step"][0])
    if not np.all(columns["step"] == step):
        raise ValueError("run mixes frequency steps")

    # count input periods between output edges
    half = vdd / 2
    outputs = edge_times(time, columns["v(div_out)"], half)
    outputs = outputs[outputs >= settle]
    inputs = edge_times(time, columns[CLOCK_P] - columns[CLOCK_N], 0.0)
    checked = outputs[: len(sequence) + 1]
    counts = cycle_counts(checked, inputs)
    result = {"step": step, "counts": counts, "passed": False, "frequency": float("nan")}
    if checked.size < len(sequence) + 1:
        result["reason"] = f"only {checked.size} output edges after {settle * 1e9:.0f} ns"
        return result

    # The ratio written on the falling edge inside a period sets that period, so
    # the bits still hold it at the rising edge that ends the period.
    expected = ratios_set(time, [columns[name] for name in BITS], checked[1:], vdd)
    window = (checked[0], checked[-1])
    used = inputs[(inputs >= window[0]) & (inputs <= window[1])]
    frequency = (used.size - 1) / (used[-1] - used[0])
    result["frequency"] = frequency
    if not (matches_sequence(counts, sequence) and np.array_equal(counts, expected)):
        result["reason"] = "counts differ from the ratio sequence"
        return result
    if abs(frequency / step - 1) > FREQUENCY_TOLERANCE:
        result["reason"] = f"the VCO runs at {frequency / 1e9:.3f} GHz, off the step"
        return result
    result["passed"] = True

    # delay from the buffered VCO, high time and power over the checked periods
    period = 1 / frequency
    delays = edge_delays(checked, inputs, period)
    result["delay_s"] = float(np.median(delays))
    result["delay_pp_s"] = float(delays.max() - delays.min())
    inside = (time >= window[0]) & (time <= window[1])
    highs = high_times(time[inside], columns["v(div_out)"][inside], half)
    if highs.size == 0:
        raise ValueError("div_out has no complete high phase")
    result["high_periods"] = highs * frequency
    result["power_w"] = -float(np.mean(columns["i(vmmd)"][inside])) * vdd

    # setup and hold of each retiming flip-flop
    margins = {}
    for name, data, clock in FLOPS:
        data_edges, clock_edges = flop_edges(columns, data, clock, vdd, window)
        margins[name] = sampling_margins(data_edges, clock_edges)
    result["margins"] = margins
    return result


def read_run(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: header and data do not agree")
    return {name: data[:, k] for k, name in enumerate(names)}


def highest_frequency(results):
    """Highest step that passed with every lower step, else 0."""
    fmax = 0.0
    for result in sorted(results, key=lambda r: r["step"]):
        if not result["passed"]:
            break
        fmax = result["step"]
    return fmax


def summarise(results, loop_range=LOOP_RANGE, report_step=REPORT_STEP):
    """Figures of the sweep. Delay, high time and margins need every step of the loop's range."""
    figures = {"fmax_ghz": highest_frequency(results) / 1e9}
    in_range = [r for r in results if loop_range[0] <= r["step"] <= loop_range[1]]
    steps = {round(r["step"] / 1e8) for r in in_range}
    wanted = set(range(round(loop_range[0] / 1e8 + 0.5), round(loop_range[1] / 1e8 - 0.5) + 1))
    if steps != wanted or not all(r["passed"] for r in in_range):
        return figures
    figures["delay_pp_ps"] = max(r["delay_pp_s"] for r in in_range) * 1e12
    setup = min(min(s for s, _ in r["margins"].values()) for r in in_range)
    hold = min(min(h for _, h in r["margins"].values()) for r in in_range)
    figures["retime_setup_ps"] = setup * 1e12
    figures["retime_hold_ps"] = hold * 1e12
    figures["retime_margin_ps"] = min(setup, hold) * 1e12
    reference = min(in_range, key=lambda r: abs(r["step"] - report_step))
    figures["delay_ps"] = reference["delay_s"] * 1e12
    figures["high_periods"] = float(np.median(reference["high_periods"]))
    figures["power_mw"] = reference["power_w"] * 1e3
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    paths = sorted(glob.glob(os.path.join(folder, "divider_run_*")))
    if not paths:
        sys.exit(f"divider_post: no runs in {folder}")

    # judge each step
    results = []
    for path in paths:
        result = check_run(read_run(path), vdd)
        counts = " ".join(str(c) for c in result["counts"])
        verdict = "divides" if result["passed"] else f"fails ({result['reason']})"
        print(f"divider_post: step {result['step'] / 1e9:.2f} GHz at "
              f"{result['frequency'] / 1e9:.4f} GHz {verdict}, counts {counts}", flush=True)
        if result["passed"]:
            margins = ", ".join(f"{name} setup {s * 1e12:.1f} ps hold {h * 1e12:.1f} ps"
                                for name, (s, h) in result["margins"].items())
            print(f"divider_post:   delay {result['delay_s'] * 1e12:.1f} ps, "
                  f"p-p {result['delay_pp_s'] * 1e12:.2f} ps, {margins}", flush=True)
        results.append(result)

    # report the figures
    figures = summarise(results)
    if "delay_pp_ps" not in figures:
        print("divider_post: a step from 3.0 to 3.4 GHz is missing or fails, "
              "so no delay, margin or power")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
