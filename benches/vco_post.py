"""VCO window agreement"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from spreadclock import oscillator  # noqa: E402

# Both ends of 32 bands at least, and the two supply points
MINIMUM_POINTS = 66


def read_windows(path):
    """Read the deck's window table: band, vtune, vdd and the two window lengths of each point."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["band", "vtune", "vdd", "earlier_ps", "later_ps"]:
        raise ValueError(f"{path}: no window table header")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 columns, got {len(fields)}")
        rows.append([float(field) for field in fields])
    if len(rows) < MINIMUM_POINTS:
        raise ValueError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} expected")
    return rows


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Compare the last two windows of every point
    print(f"vco_post: reading {run / 'vco_windows.txt'}", flush=True)
    rows = read_windows(run / "vco_windows.txt")
    changes = oscillator.window_table([row[3:] for row in rows])
    worst = oscillator.worst(changes)
    index = int(abs(changes).argmax())
    band, vtune, vdd = rows[index][:3]
    print(f"vco_post: {len(rows)} points, worst at band {band:.0f}, vtune {vtune:.3f} V, "
          f"vdd {vdd:.3f} V", flush=True)
    print(f"window_error_pct = {abs(worst) * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        sys.exit(1)
