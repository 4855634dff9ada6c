"""VCO tuning plot and fitted model"""

import argparse
import glob
import os
import sys

import numpy as np

CORNERS = ("tt", "slow", "fast")
V0 = 0.3


def read_table(path):
    """Return band, vtune and frequency columns of one corner's table."""
    rows = []
    with open(path) as table:
        header = table.readline().split()
        if header != ["band", "vtune", "frequency"]:
            raise ValueError("%s: unexpected header %r" % (path, header))
        for number, line in enumerate(table, start=2):
            fields = line.split()
            if len(fields) != 3:
                raise ValueError("%s:%d: expected 3 fields" % (path, number))
            band, vtune, frequency = (float(x) for x in fields)
            if frequency <= 0:
                raise ValueError("%s:%d: no frequency measured" % (path, number))
            rows.append((band, vtune, frequency))
    if not rows:
        raise ValueError("%s: empty table" % path)
    data = np.array(rows)
    return data[:, 0].astype(int), data[:, 1], data[:, 2]


def fit_model(band, vtune, frequency):
    """Fit f0(band) as a quadratic and Kvco(band) as a straight line in the band code."""
    codes = np.unique(band)
    f0 = []
    kvco = []
    for code in codes:
        pick = band == code
        slope, intercept = np.polyfit(vtune[pick], frequency[pick], 1)
        f0.append(intercept + slope * V0)
        kvco.append(slope)
    f0_fit = np.polyfit(codes, f0, 2)
    kvco_fit = np.polyfit(codes, kvco, 1)
    f0_error = np.max(np.abs(np.polyval(f0_fit, codes) - f0))
    return codes, np.array(f0), np.array(kvco), f0_fit, kvco_fit, f0_error


def find_tables(root):
    """Find the newest table of each corner under a signoff output folder."""
    found = {}
    for corner in CORNERS:
        pattern = os.path.join(root, "*", "spec", "vco", corner, "vco_table.txt")
        paths = sorted(glob.glob(pattern), key=os.path.getmtime)
        if paths:
            found[corner] = paths[-1]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", default="build/signoff", help="signoff output folder")
    parser.add_argument("--out", default="doc/plots/vco_tuning.png")
    args = parser.parse_args()

    tables = find_tables(args.runs)
    missing = [corner for corner in CORNERS if corner not in tables]
    if missing:
        print("no vco table for corner(s): %s" % ", ".join(missing))
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 3, figsize=(8, 2.8), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        print("reading %s" % tables[corner])
        band, vtune, frequency = read_table(tables[corner])

        # Fit and report the model
        codes, f0, kvco, f0_fit, kvco_fit, f0_error = fit_model(band, vtune, frequency)
        print("%s: f0(band) = %.4f GHz + %.3f MHz * band + %.4f MHz * band^2 (worst error %.1f MHz)"
              % (corner, f0_fit[2] / 1e9, f0_fit[1] / 1e6, f0_fit[0] / 1e6, f0_error / 1e6))
        print("%s: Kvco(band) = %.1f MHz/V + %.3f MHz/V * band, v0 = %.1f V, Kvco %.1f to %.1f MHz/V"
              % (corner, kvco_fit[1] / 1e6, kvco_fit[0] / 1e6, V0, kvco.min() / 1e6, kvco.max() / 1e6))

        # Draw one line for each band
        for code in codes:
            pick = band == code
            order = np.argsort(vtune[pick])
            axis.plot(vtune[pick][order], frequency[pick][order] / 1e9, lw=0.7,
                      color=plt.cm.viridis(code / max(codes.max(), 1)))
        axis.axhspan(3.15, 3.23, color="0.85", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vtune (V)")
    axes[0].set_ylabel("frequency (GHz)")
    figure.tight_layout()

    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    figure.savefig(args.out, dpi=72)
    print("wrote %s" % args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
