"""Charge pump output range"""

import os
import sys
from pathlib import Path


def read_sweep(path):
    """Read a two-column wrdata sweep into voltages and currents."""
    volts, amps = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected two columns, got {line!r}")
        volts.append(float(fields[0]))
        amps.append(float(fields[1]))
    if len(volts) < 3:
        raise ValueError(f"{path}: too few points")
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise ValueError(f"{path}: the sweep voltage must rise")
    return volts, amps


def interpolate(volts, values, at):
    for k in range(len(volts) - 1):
        if volts[k] <= at <= volts[k + 1]:
            share = (at - volts[k]) / (volts[k + 1] - volts[k])
            return values[k] + share * (values[k + 1] - values[k])
    raise ValueError(f"{at} V is outside the sweep")


def falling_edges(volts, amps, centre, fraction=0.9):
    """Voltages on either side of centre where the current first falls below fraction of its value there.

    A side where the current holds up to the end of the sweep gives that end.
    """
    limit = fraction * interpolate(volts, amps, centre)
    if limit <= 0:
        raise ValueError("the current at the centre of the sweep is not positive")
    start = min(range(len(volts)), key=lambda k: abs(volts[k] - centre))
    edges = []
    for step in (-1, 1):
        k = start
        while 0 <= k + step < len(volts) and amps[k + step] >= limit:
            k += step
        if not 0 <= k + step < len(volts):
            edges.append(volts[k])
            continue
        j = k + step
        share = (amps[k] - limit) / (amps[k] - amps[j])
        edges.append(volts[k] + share * (volts[j] - volts[k]))
    return edges


def output_range(up, dn):
    """Range where both sources keep 90 % of their mid-supply current."""
    centre = up[0][-1] / 2
    up_low, up_high = falling_edges(*up, centre)
    dn_low, dn_high = falling_edges(*dn, centre)
    return max(up_low, dn_low), min(up_high, dn_high)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Read both current sweeps
    print(f"pump_post: reading sweeps in {run}", flush=True)
    up = read_sweep(run / "pump_up.txt")
    dn = read_sweep(run / "pump_dn.txt")
    if abs(up[0][-1] - dn[0][-1]) > 1e-6:
        raise ValueError("the up and dn sweeps end at different voltages")

    # Find where either current falls by 10 %
    low, high = output_range(up, dn)
    print(f"range_lo_v = {low:.4f}")
    print(f"range_hi_v = {high:.4f}")
    print(f"range_hi_headroom_v = {up[0][-1] - high:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
