"""PFD and pump charge transfer post"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from spreadclock import edges, pfd, waveform  # noqa: E402

SETTLE_CYCLES = 2
NEAR_ZERO_S = 60e-12
FULL_SCALE_S = 1e-9
LEVELS = ("lo", "mid", "hi")
SIDES = (("late", 1), ("early", -1))
HELD_SPAN = 8
HELD_LIMIT = 0.2e-12


def integrate(time, current, start, stop):
    """Return the charge of a current between two times, by the trapezoid rule."""
    time, current = edges.check_trace(time, current)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.4e} to {stop:.4e} s is not inside the trace")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.trapezoid(i, t))


def cycle_windows(ref_edges, time):
    """Return the index and a window of one period centred on each measured reference edge."""
    ref = edges.check_edges(ref_edges, minimum=2, what="reference edge")
    half = np.median(np.diff(ref)) / 2
    windows = [(k, ref[k] - half, ref[k] + half) for k in range(SETTLE_CYCLES, ref.size)
               if ref[k] - half >= time[0] and ref[k] + half <= time[-1]]
    if len(windows) < 2:
        raise ValueError(f"only {len(windows)} measured reference cycles lie inside the trace")
    return windows


def pulse(time, volts, level, start, stop, active_high=True):
    """Return the leading and trailing crossings of the first pulse that starts inside a window."""
    leading = edges.crossings(time, volts, level, rising=active_high)
    trailing = edges.crossings(time, volts, level, rising=not active_high)
    begin = leading[(leading >= start) & (leading < stop)]
    if begin.size == 0:
        raise ValueError(f"no pulse crosses {level:.3f} V between {start:.4e} and {stop:.4e} s")
    end = trailing[(trailing > begin[0]) & (trailing < stop)]
    if end.size == 0:
        raise ValueError(f"the pulse from {begin[0]:.4e} s does not end before {stop:.4e} s")
    return float(begin[0]), float(end[0])


def swing(time, volts, start, stop, vdd, active_high=True):
    """Return the depth of a pulse inside a window as a fraction of the supply."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError(f"no sample between {start:.4e} and {stop:.4e} s")
    if active_high:
        return float(np.max(volts[inside]) / vdd)
    return float((vdd - np.min(volts[inside])) / vdd)


def width_error(source_widths, gate_widths):
    """Return the gate pulse width minus the source pulse width with the largest magnitude."""
    source = np.asarray(source_widths, dtype=float)
    gate = np.asarray(gate_widths, dtype=float)
    if source.ndim != 1 or source.shape != gate.shape or source.size == 0:
        raise ValueError("source and gate widths are not two lists of one length")
    if not (np.all(np.isfinite(source)) and np.all(np.isfinite(gate))):
        raise ValueError("pulse widths hold NaN or infinite values")
    difference = gate - source
    return float(difference[np.argmax(np.abs(difference))])


def fit_line(x, y):
    """Return slope and intercept of the least-squares line."""
    x = np.asarray(x, dtype=float)
    if np.ptp(x) <= 0:
        raise ValueError("the time errors do not spread")
    slope, intercept = np.polyfit(x, np.asarray(y, dtype=float), 1)
    return float(slope), float(intercept)


def transfer(errors, charges):
    """Return offset, gain and linearity of the net charge a cycle against the time error."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise ValueError("errors and charges are not two lists of one length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise ValueError("errors or charges hold NaN or infinite values")

    # Check the sweep covers both ends and zero
    near = np.abs(errors) <= NEAR_ZERO_S
    if np.count_nonzero(near) < 3 or errors[near].min() >= 0 or errors[near].max() <= 0:
        raise ValueError(f"fewer than three errors within {NEAR_ZERO_S * 1e12:.0f} ps, "
                         "or not on both sides of zero")
    if errors.min() > -0.95 * FULL_SCALE_S or errors.max() < 0.95 * FULL_SCALE_S:
        raise ValueError(f"the errors span {errors.min():.3e} to {errors.max():.3e} s, "
                         f"not +-{FULL_SCALE_S:.0e} s")

    # Fit the full scale and the span around zero
    gain, intercept = fit_line(errors, charges)
    if gain <= 0:
        raise ValueError(f"the charge falls as the divider lags ({gain:.3e} A)")
    residual = charges - (gain * errors + intercept)
    near_gain, near_intercept = fit_line(errors[near], charges[near])
    if near_gain <= 0:
        raise ValueError(f"the charge around zero falls as the divider lags ({near_gain:.3e} A)")
    return {
        "offset_s": -near_intercept / near_gain,
        "gain_a": gain,
        "gain_error_pct": 100 * np.max(np.abs(residual)) / (gain * FULL_SCALE_S),
        "zero_gain_pct": 100 * (near_gain / gain - 1),
    }


def held_cycles(wave, vdd, name):
    """Return the time error and charge of each whole cycle of one held chain."""
    time = wave.time
    ref = edges.crossings(time, wave[f"v(x{name}.ref_d)"], vdd / 2)
    div = edges.crossings(time, wave[f"v(x{name}.div_d)"], vdd / 2)
    errors = pfd.time_error(ref, div)
    half = np.median(np.diff(ref)) / 2
    whole = [k for k in range(ref.size) if ref[k] - half >= time[0] and ref[k] + half <= time[-1]]
    charges = [integrate(time, wave[f"i(v.x{name}.vmeter)"], ref[k] - half, ref[k] + half)
               for k in whole]
    return errors[whole], np.array(charges)


def held(waves, vdd):
    """Return the settled zero-charge error at each held voltage, from one wave or one for each voltage."""
    if not isinstance(waves, dict):
        waves = dict.fromkeys(LEVELS, waves)
    zeros, failures, counts = {}, [], []
    for level in LEVELS:
        (late, q_late), (early, q_early) = [held_cycles(waves[level], vdd, f"{level}_{side}")
                                            for side, _ in SIDES]
        if late.size != early.size:
            raise ValueError(f"the {level} chains hold {late.size} and {early.size} cycles")
        cycles = pfd.held_zeros(late, q_late, early, q_early)
        print(f"pfdcp_post: {level} held at {late.mean() * 1e12:+.1f} and {early.mean() * 1e12:+.1f} ps "
              f"for {cycles.size} cycles, zero " + " ".join(f"{z * 1e12:+.2f}" for z in cycles)
              + " ps", flush=True)
        counts.append(cycles.size)

        # Judge every voltage before failing, so the log shows them all
        try:
            zeros[level] = pfd.settled_zero(cycles, HELD_SPAN, HELD_LIMIT)
        except ValueError as error:
            failures.append(f"{level}: {error}")
    if failures:
        raise ValueError("; ".join(failures))
    return zeros, max(counts)


def measure(wave, vdd):
    """Return the figures of one run from its waveforms."""
    time = wave.time
    level = vdd / 2
    ref = edges.crossings(time, wave["v(ref)"], level)
    div = edges.crossings(time, wave["v(div)"], level)
    windows = cycle_windows(ref, time)

    # Pair each measured cycle with its time error and charge
    errors = pfd.time_error(ref, div)[[k for k, _, _ in windows]]
    charges = [integrate(time, wave["i(vmeter)"], start, stop) for _, start, stop in windows]
    print(f"pfdcp_post: {len(windows)} cycles, errors {errors.min() * 1e12:.1f} "
          f"to {errors.max() * 1e12:.1f} ps", flush=True)

    # Compare each gate pulse with the PFD pulse that makes it
    pairs = [("v(up)", "v(xcp.gup_out)", False), ("v(dn)", "v(xcp.gdn_out)", True)]
    worst_error, worst_swing = 0.0, 1.0
    for source_name, gate_name, gate_high in pairs:
        source_widths, gate_widths = [], []
        for _, start, stop in windows:
            rise, fall = pulse(time, wave[source_name], level, start, stop)
            lead, trail = pulse(time, wave[gate_name], level, rise, stop, gate_high)
            source_widths.append(fall - rise)
            gate_widths.append(trail - lead)
            worst_swing = min(worst_swing, swing(time, wave[gate_name], lead, trail, vdd, gate_high))
        error = width_error(source_widths, gate_widths)
        print(f"pfdcp_post: {gate_name} against {source_name}, widths "
              f"{min(source_widths) * 1e12:.1f} to {max(source_widths) * 1e12:.1f} ps, "
              f"worst difference {error * 1e12:+.2f} ps", flush=True)
        if abs(error) > abs(worst_error):
            worst_error = error

    result = transfer(errors, charges)
    result["gate_width_error_s"] = abs(worst_error)
    result["gate_swing"] = worst_swing
    return result


def report(sweep_path, held_path, vdd):
    """Measure the sweep and the held run and print the figures."""
    print(f"pfdcp_post: reading {sweep_path}", flush=True)
    result = measure(waveform.read_wrdata(sweep_path), vdd)
    paths = held_path if isinstance(held_path, dict) else dict.fromkeys(LEVELS, held_path)
    read = {}
    for path in dict.fromkeys(paths.values()):
        print(f"pfdcp_post: reading {path}", flush=True)
        read[path] = waveform.read_wrdata(path)
    zeros, cycles = held({level: read[path] for level, path in paths.items()}, vdd)

    # Report the figures
    print(f"offset_ps = {pfd.worst(list(zeros.values())) * 1e12:.3f}")
    for level in LEVELS:
        print(f"offset_{level}_ps = {zeros[level] * 1e12:.3f}")
    print(f"held_cycles = {cycles}")
    print(f"sweep_offset_ps = {result['offset_s'] * 1e12:.3f}")
    print(f"gain_ua = {result['gain_a'] * 1e6:.2f}")
    print(f"gain_error_pct = {result['gain_error_pct']:.4f}")
    print(f"zero_gain_pct = {result['zero_gain_pct']:.3f}")
    print(f"gate_width_error_ps = {result['gate_width_error_s'] * 1e12:.3f}")
    print(f"gate_swing_pct = {result['gate_swing'] * 100:.2f}")


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    report(run / "pfdcp_wave.txt", run / "held_wave.txt", float(os.environ["SIGNOFF_VDD"]))


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"pfdcp_post: {error}", file=sys.stderr)
        sys.exit(1)
