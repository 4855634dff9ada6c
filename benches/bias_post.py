"""Bias generator start-up time"""

import os
import sys
from pathlib import Path


def read_columns(path, count):
    """Read a wrdata file of count vectors into time and one list per vector."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = [float(x) for x in line.split()]
        if len(fields) != 2 * count:
            raise ValueError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
        rows.append(fields)
    if len(rows) < 10:
        raise ValueError(f"{path}: too few points")
    time = [row[0] for row in rows]
    if any(b < a for a, b in zip(time, time[1:])):
        raise ValueError(f"{path}: time runs backwards")
    return time, [[row[2 * k + 1] for row in rows] for k in range(count)]


def falling_crossing(time, values, level):
    for k in range(1, len(time)):
        if values[k - 1] > level >= values[k]:
            share = (values[k - 1] - level) / (values[k - 1] - values[k])
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise ValueError("the power-down input never falls")


def settling_time(time, values, tolerance=0.1, tail=0.05):
    """Last time the signal lies outside tolerance of its final value (the mean of the last tail share)."""
    start = int(len(time) * (1 - tail))
    window = values[start:]
    final = sum(window) / len(window)
    if final <= 0:
        raise ValueError("the output current does not settle to a positive value")
    if max(window) - min(window) > 0.2 * tolerance * final:
        raise ValueError("the output current is still moving at the end of the run")
    outside = [k for k, v in enumerate(values) if abs(v - final) > tolerance * final]
    if not outside:
        return time[0]
    last = outside[-1]
    if last >= start:
        raise ValueError("the output current is still outside its band at the end of the run")
    return time[last + 1]


def pair_average(values):
    return values[:1] + [(a + b) / 2 for a, b in zip(values, values[1:])]


def startup_time(time, pd, outputs, vdd):
    release = falling_crossing(time, pd, vdd / 2)

    # Average neighbouring points, because trapezoidal integration leaves a capacitor current that flips sign every step
    settled = max(settling_time(time, pair_average(current)) for current in outputs)
    return max(0.0, settled - release)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read power-down and the four sink currents
    print(f"bias_post: reading {run / 'bias_start.txt'}", flush=True)
    time, (pd, *outputs) = read_columns(run / "bias_start.txt", 5)

    # Time from power-down release to every output within 10 %
    startup = startup_time(time, pd, outputs, vdd)
    print(f"startup_ns = {startup * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"bias_post: {error}", file=sys.stderr)
        sys.exit(1)
