#!/usr/bin/env python3
# Divider sweep post

import glob
import os
import sys

import numpy as np

# Ratios of one pass of the bench's p sequence, in the order the counter gives them
SEQUENCE = (24, 24, 25, 25, 26, 26, 27, 27, 24, 25, 26, 27)
SETTLE = 6e-9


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
    if rising:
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


def check_run(columns, vdd, sequence=SEQUENCE, settle=SETTLE):
    """Judge one input frequency: counts, high times and divider power."""
    bit_names = ("v(p3)", "v(p2)", "v(p1)", "v(p0)")
    for name in ("time", "v(div_out)", "v(src_p)", "v(src_n)", "i(vmmd)", "fin", *bit_names):
        if name not in columns:
            raise ValueError(f"run has no column {name}")
    time = columns["time"]
    frequency = float(columns["fin"][0])
    if not np.all(columns["fin"] == frequency):
        raise ValueError("run mixes input frequencies")

    half = vdd / 2
    outputs = edge_times(time, columns["v(div_out)"], half)
    outputs = outputs[outputs >= settle]
    inputs = edge_times(time, columns["v(src_p)"] - columns["v(src_n)"], 0.0)
    checked = outputs[: len(sequence) + 1]
    counts = cycle_counts(checked, inputs)

    # The ratio written on the falling edge inside a period sets that period, so
    # the bits still hold it at the rising edge that ends the period.
    expected = ratios_set(time, [columns[name] for name in bit_names], checked[1:], vdd)
    passed = matches_sequence(counts, sequence) and np.array_equal(counts, expected)

    result = {"frequency": frequency, "counts": counts, "passed": passed}
    if checked.size >= 2:
        window = (time >= checked[0]) & (time <= checked[-1])
        result["power_w"] = -float(np.mean(columns["i(vmmd)"][window])) * vdd
        highs = high_times(time[window], columns["v(div_out)"][window], half)
        result["high_s"] = highs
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
    """Highest frequency that passed with every lower tested frequency, else 0."""
    fmax = 0.0
    for result in sorted(results, key=lambda r: r["frequency"]):
        if not result["passed"]:
            break
        fmax = result["frequency"]
    return fmax


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    paths = sorted(glob.glob(os.path.join(folder, "divider_run_*")))
    if not paths:
        sys.exit(f"divider_post: no runs in {folder}")

    # judge each frequency
    results = []
    for path in paths:
        result = check_run(read_run(path), vdd)
        verdict = "divides" if result["passed"] else "fails"
        counts = " ".join(str(c) for c in result["counts"])
        print(f"divider_post: {result['frequency'] / 1e9:.2f} GHz {verdict}, counts {counts}")
        results.append(result)

    # report the sweep, then power and high time at the lowest frequency
    print(f"fmax_ghz = {highest_frequency(results) / 1e9:.3f}")
    lowest = min(results, key=lambda r: r["frequency"])
    if lowest["passed"]:
        print(f"divider_post: power and high time at {lowest['frequency'] / 1e9:.2f} GHz")
        print(f"power_mw = {lowest['power_w'] * 1e3:.3f}")
        print(f"div_high_ns = {lowest['high_s'].min() * 1e9:.3f}")
        print(f"div_high_max_ns = {lowest['high_s'].max() * 1e9:.3f}")
    else:
        print("divider_post: the lowest frequency does not divide, so no power or high time")


if __name__ == "__main__":
    main()
