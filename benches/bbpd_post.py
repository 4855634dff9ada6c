"""Sign sampler trim post"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from spreadclock import edges, waveform  # noqa: E402

BITS = 7
CENTRE = 64
TRIM = [f"v(trim{index})" for index in range(BITS - 1, -1, -1)]
REF = "v(ref)"
LATE = "v(xdut.ref_late)"
WARM_UP = 1
REPEAT_SHARE = 0.25


def cycle_delays(time, ref, late, bits, vdd):
    """Return the trim code and the reference path's delay at each rising reference edge.

    bits holds the trim lines MSB first, read at each edge.
    Every reference edge must be followed by exactly one delayed edge before
    the next reference edge.
    """
    starts = edges.crossings(time, ref, vdd / 2, rising=True)
    arrivals = edges.crossings(time, late, vdd / 2, rising=True)
    bounds = np.append(starts[1:], np.inf)
    delays = []
    for start, bound in zip(starts, bounds):
        inside = arrivals[(arrivals > start) & (arrivals < bound)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} delayed edges follow the reference edge at "
                             f"{start * 1e9:.3f} ns, one expected")
        delays.append(inside[0] - start)
    levels = np.array([np.interp(starts, time, np.asarray(line, dtype=float)) for line in bits])
    if np.any(np.abs(levels - vdd / 2) < vdd / 4):
        raise ValueError("a trim line is between levels at a reference edge")
    weights = 1 << np.arange(len(bits) - 1, -1, -1)
    codes = ((levels > vdd / 2) * weights[:, None]).sum(axis=0)
    return codes.astype(int), np.array(delays)


def trim_table(codes, delays, width=BITS):
    """Return the delay of every code, averaged over its repeats, and the widest repeat spread."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    missing = sorted(set(range(1 << width)) - set(codes.tolist()))
    if missing:
        raise ValueError(f"{len(missing)} codes never measured, first {missing[0]}")
    table = np.array([delays[codes == code].mean() for code in range(1 << width)])
    spread = max(float(np.ptp(delays[codes == code])) for code in range(1 << width))
    step = abs(table[-1] - table[0]) / (table.size - 1)
    if spread > REPEAT_SHARE * step:
        raise ValueError(f"repeated codes differ by {spread * 1e12:.3f} ps, more than "
                         f"{REPEAT_SHARE:g} of the mean step")
    return table, spread


def trim_figures(table, centre=CENTRE):
    """Return the trim's range about the centre, its largest step and its steps that are not positive."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 1 or not 0 < centre < table.size - 1:
        raise ValueError(f"a table of {table.size} codes has no centre at {centre}")
    if not np.all(np.isfinite(table)):
        raise ValueError("the trim table holds NaN or infinite delays")
    steps = np.diff(table)
    worst = int(np.argmax(np.abs(steps)))
    return {"range": min(table[centre] - table[0], table[-1] - table[centre]),
            "step": float(np.abs(steps[worst])), "step_code": worst,
            "wrong": int(np.count_nonzero(steps <= 0)), "mean_step": float(steps.mean())}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Time each reference edge through the trim
    path = run / "bbpd_trim.txt"
    print(f"bbpd_post: reading {path}", flush=True)
    data = waveform.read_wrdata(path)
    codes, delays = cycle_delays(data.time, data[REF], data[LATE], [data[name] for name in TRIM], vdd)
    table, spread = trim_table(codes[WARM_UP:], delays[WARM_UP:])
    np.savetxt(run / "bbpd_trim.csv", np.column_stack([np.arange(table.size), table * 1e12]),
               delimiter=",", header="code,delay_ps", comments="", fmt=["%d", "%.4f"])
    print(f"bbpd_post: {codes.size} edges, the first {WARM_UP} left out, repeated codes agree within {spread * 1e12:.4f} ps, "
          f"delay {table[0] * 1e12:.2f} to {table[-1] * 1e12:.2f} ps", flush=True)

    # Report range, step and monotonicity
    result = trim_figures(table)
    print(f"bbpd_post: mean step {result['mean_step'] * 1e12:.4f} ps, largest from code "
          f"{result['step_code']}", flush=True)
    print(f"trim_range_ps = {result['range'] * 1e12:.3f}")
    print(f"trim_step_ps = {result['step'] * 1e12:.4f}")
    print(f"trim_wrong_steps = {result['wrong']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"bbpd_post: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
