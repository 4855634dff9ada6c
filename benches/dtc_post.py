"""DTC pair code sweep post"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

import dtc_table  # noqa: E402
from spreadclock import spur  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Find the edges of the sweep and the steps
    print(f"dtc_post: reading {run / 'dtc_wave.txt'}", flush=True)
    table, steps = dtc_table.read_run(run / "dtc_wave.txt", vdd)
    dtc_table.write_csv(table, run / "dtc_table.csv")
    print(f"dtc_post: wrote {run / 'dtc_table.csv'}", flush=True)

    # Report the linear figures
    result = dtc_table.figures(table)
    print(f"dtc_post: {result['gain']:.2f} codes per VCO period at 3.2 GHz", flush=True)
    print(f"range_ps = {result['range_ps']:.3f}")
    print(f"step_ps = {result['step_ps']:.4f}")
    print(f"inl_peak_ps = {result['inl_peak_ps']:.4f}")
    print(f"cubic_peak_ps = {result['cubic_peak_ps']:.4f}")
    print(f"power_mw = {result['power_mw']:.4f}")

    # Count the edges of the code steps
    stepped = dtc_table.step_figures(table, steps)
    print(f"dtc_post: step delays within {stepped['step_error_ps']:.3f} ps of the sweep, "
          f"worst in period {stepped['step_worst_period']}", flush=True)
    print(f"extra_edges = {stepped['extra_edges']}")

    # Sweep the fractional word for the worst spur
    words = dtc_table.spur_words(result["gain"])
    print(f"dtc_post: spur over {len(words)} fractional words", flush=True)
    worst, word = spur.fractional_spur_dbc(table.differential_s, dtc_table.F_VCO, words)
    print(f"dtc_post: worst spur at word {word:.7f}", flush=True)
    print(f"spur_dbc = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"dtc_post: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
