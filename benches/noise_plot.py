#!/usr/bin/env python3
"""Phase noise plot"""

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["vco", "pump", "filter", "dtc", "divider", "refbuf", "output", "supply"]


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else
               ROOT / "build/signoff/baispreadclock.sim.noise/spec/noise/tt")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc/plots/phase_noise.png")
    print(f"noise_plot: reading {run / 'phase_noise.json'}", flush=True)
    table = json.loads((run / "phase_noise.json").read_text())
    frequency = np.array(table["frequency_hz"], dtype=float)
    missing = [name for name in SOURCES + ["total"] if name not in table]
    if missing or frequency.size < 2:
        raise SystemExit(f"phase_noise.json lacks {' '.join(missing) or 'frequencies'}")
    for name in SOURCES + ["total"]:
        values = np.array(table[name], dtype=float)
        if values.shape != frequency.shape or not np.all(np.isfinite(values)):
            raise SystemExit(f"phase_noise.json: {name} is not one finite value a frequency")

    # draw each source and the total of the device noise
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name in SOURCES:
        style = "--" if name == "supply" else "-"
        axes.semilogx(frequency, table[name], style, linewidth=0.9, label=name)
    axes.semilogx(frequency, table["total"], "k", linewidth=1.6, label="total (device noise)")
    axes.axvspan(1e4, 6e7, color="0.96", zorder=0)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-180, -70)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise at tt, {table['carrier_hz'] / 1e9:.3f} GHz "
                   "(estimate from .noise, the VCO's impulse sensitivity and tail gain)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    print(f"noise_plot: wrote {target}", flush=True)


if __name__ == "__main__":
    main()
