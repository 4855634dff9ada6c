"""Output path figures"""
import os
import sys

import numpy as np


def load(path):
    with open(path) as f:
        names = f.readline().split()
        rows = np.loadtxt(f, ndmin=2)
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: expected {len(names)} columns of data")
    return {name: rows[:, i] for i, name in enumerate(names)}


def crossings(t, v, level):
    """Return interpolated times where v crosses level, and +1 or -1 for the direction."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[idx], v[idx + 1]
    times = t[idx] + (level - v0) / (v1 - v0) * (t[idx + 1] - t[idx])
    return times, np.where(above[idx + 1], 1, -1)


def min_phase(t, v, level):
    """Shortest high or low phase between two crossings of level."""
    times, _ = crossings(t, v, level)
    if len(times) < 3:
        raise ValueError("fewer than three crossings, so no whole phase")
    return float(np.min(np.diff(times)))


def duty(t, v, level, start, stop):
    """Mean duty cycle over the whole periods between start and stop."""
    times, sense = crossings(t, v, level)
    keep = (times >= start) & (times <= stop)
    times, sense = times[keep], sense[keep]
    rises = np.nonzero(sense > 0)[0]
    if len(rises) < 3:
        raise ValueError("fewer than three rising edges in the window")
    first, last = rises[0], rises[-1]
    high = np.sum(times[first + 1:last + 1:2] - times[first:last:2])
    return float(high / (times[last] - times[first])), times[first], times[last]


def mean_power(t, current, volts, start, stop):
    """Average supply power over [start, stop], from a source current (negative when sourcing)."""
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples in the power window")
    power = -current[keep] * volts[keep]
    time = t[keep]
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(time))
    return float(energy / (time[-1] - time[0]))


def longest_high(t, v, level):
    """Start and stop of the longest interval where v stays above level."""
    times, sense = crossings(t, v, level)
    best = None
    for i in range(len(times) - 1):
        if sense[i] > 0 and sense[i + 1] < 0:
            span = (times[i], times[i + 1])
            if best is None or span[1] - span[0] > best[1] - best[0]:
                best = span
    if best is None:
        raise ValueError("the enable never goes high and low again")
    return best


def holdover_step(t, vtune, hold_fast, level):
    """Drop of vtune from just before the pump's missing-reference pulse to its lowest point after hold_fast."""
    edges, sense = crossings(t, hold_fast, level)
    rising = edges[sense > 0]
    if len(rising) != 1:
        raise ValueError(f"expected one rising edge of hold_fast, found {len(rising)}")
    before = t <= rising[0] - 1.5e-9
    after = (t >= rising[0]) & (t <= rising[0] + 10e-9)
    if not np.any(before) or not np.any(after):
        raise ValueError("no vtune samples around the holdover step")
    return float(vtune[before][-1] - np.min(vtune[after])), float(rising[0])


def converter_swing(t, v, tank, start, stop):
    """Smallest high-to-low span of v within one tank period, over the whole tank periods in [start, stop]."""
    times, sense = crossings(t, tank, 0.0)
    rising = times[(sense > 0) & (times >= start) & (times <= stop)]
    if len(rising) < 11:
        raise ValueError(f"only {len(rising)} tank periods start in the swing window")
    spans = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = (t >= begin) & (t <= end)
        if np.count_nonzero(inside) < 4:
            raise ValueError("too few samples in a tank period")
        spans.append(np.max(v[inside]) - np.min(v[inside]))
    return float(min(spans))


def edges_between(t, v, level, start, stop):
    """Number of crossings of level inside [start, stop]."""
    times, _ = crossings(t, v, level)
    return int(np.count_nonzero((times >= start) & (times <= stop)))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "outpath.dat")
    print(f"outpath_post: reading {path}")
    data = load(path)
    t = data["time"]
    clk_out = data["v(clk_out)"]
    vdd = float(np.median(data["v(vdd_out)"]))
    half = 0.5 * vdd

    # whole run
    shortest = min_phase(t, clk_out, half)
    print(f"outpath_post: {len(crossings(t, clk_out, half)[0])} output edges")
    swing_edges, _ = crossings(t, data["v(tank_p)"] - data["v(tank_n)"], 0.2)
    reset_edges, _ = crossings(t, data["v(bias_pd)"], half)
    enable_edges, _ = crossings(t, data["v(out_en)"], half)
    if not len(swing_edges) or not len(reset_edges) or not len(enable_edges):
        raise ValueError("the tank, bias_pd or out_en never moves")
    print(f"outpath_post: reset falls at {reset_edges[0] * 1e9:.2f} ns, tank swing above 0.2 V "
          f"from {swing_edges[0] * 1e9:.2f} ns, first enable at {enable_edges[0] * 1e9:.2f} ns")
    if swing_edges[0] > enable_edges[0]:
        raise ValueError("the oscillator starts after the enable sweep has begun")

    # steady window inside the long enable, clear of the gate's own latency
    enable_on, enable_off = longest_high(t, data["v(out_en)"], half)
    start, stop = enable_on + 3e-9, enable_off
    print(f"outpath_post: steady window {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    ratio, first, last = duty(t, clk_out, half, start, stop)
    swing = converter_swing(t, data["v(xout.clk)"], data["v(tank_p)"] - data["v(tank_n)"], start, stop)
    print(f"outpath_post: converter output spans at least {swing:.3f} V in every tank period")
    power = mean_power(t, data["i(vdd_out)"], data["v(vdd_out)"], first, last)

    # holdover step and the clock through it
    step, hold_time = holdover_step(t, data["v(vtune)"], data["v(hold_fast)"], half)
    if not enable_on < hold_time - 1e-9 < hold_time + 10e-9 < enable_off:
        raise ValueError("the holdover step is not inside the long enable")
    periods = edges_between(t, clk_out, half, first, last) // 2
    expected = 2 * 10e-9 * periods / (last - first)
    through = edges_between(t, clk_out, half, hold_time - 1e-9, hold_time + 9e-9)
    print(f"outpath_post: holdover step {step * 1e3:.1f} mV, {through} output edges in the 10 ns around it")
    if through < 0.9 * expected:
        raise ValueError(f"the output stopped through the holdover step ({through} edges, {expected:.0f} expected)")

    # nothing leaves after the disable
    disable_edges, disable_sense = crossings(t, data["v(bias_pd)"], half)
    rise_pd = disable_edges[disable_sense > 0]
    if len(rise_pd) == 0:
        raise ValueError("bias_pd never rises again, so the disable is not in the run")
    late = edges_between(t, clk_out, half, rise_pd[-1], t[-1])
    print(f"outpath_post: {late} output edges after the bias power-down")
    if late:
        raise ValueError("the output toggles after the bias power-down")

    print(f"min_phase_ps = {shortest * 1e12:.2f}")
    print(f"duty_pct = {ratio * 100:.3f}")
    print(f"converter_swing_v = {swing:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vtune_step_v = {step:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as err:
        print(f"outpath_post: {err}", file=sys.stderr)
        sys.exit(1)
