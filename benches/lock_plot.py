#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from spreadclock import waveform  # noqa: E402


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else
               ROOT / "build/signoff/baispreadclock.sim.loop/spec/loop/tt")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/plots/lock_transient.png")
    print(f"lock_plot: reading {run}", flush=True)
    errors = np.loadtxt(run / "settling_errors.txt", ndmin=2)
    if errors.shape[0] < 16 or errors.shape[1] != 3 or not np.all(np.isfinite(errors)):
        raise SystemExit(f"{run / 'settling_errors.txt'} does not hold cycle, time and error "
                         "for at least 16 cycles")
    trace = waveform.read_wrdata(run / "settling/settling.txt")

    # draw tuning voltage and PFD error against time
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, dpi=100)
    keep = slice(None, None, max(1, trace.time.size // 4000))
    upper.plot(trace.time[keep] * 1e6, trace.values[2][keep], linewidth=0.8)
    upper.set_ylabel("vtune (V)")
    lower.plot(errors[:, 1] * 1e6, errors[:, 2] * 1e12, ".", markersize=2)
    lower.axhline(30, color="grey", linewidth=0.5)
    lower.axhline(-30, color="grey", linewidth=0.5)
    lower.set_ylabel("PFD error (ps)")
    lower.set_xlabel("time (µs)")
    lower.set_ylim(-700, 700)
    upper.set_title("Lock at tt: transistor detector, behavioural oscillator and divider",
                    fontsize=9)
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"lock_plot: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
