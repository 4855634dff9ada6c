#!/usr/bin/env python3
"""Model agreement on a recorded loop run"""

import argparse
import json
import re
import types
from pathlib import Path

import loop
from spreadclock import waveform


def recorded_inputs(folder):
    """Return the corner's supply, characterisation and pump figures of a loop bench's run folder."""
    folder = Path(folder)
    for name in ("header.spice", "characterisation.json", "pump_filter/pump_filter.log",
                 "settling/settling.txt"):
        if not (folder / name).is_file():
            raise SystemExit(f"{folder} holds no {name}")
    match = re.search(r"^\.param vdd=([0-9.]+)\s*$", (folder / "header.spice").read_text(), re.M)
    if match is None:
        raise SystemExit(f"{folder / 'header.spice'} gives no supply")
    characterisation = json.loads((folder / "characterisation.json").read_text())
    fit = characterisation["fit"]

    # JSON keeps the ratios of the fitted delays as strings
    fit["delays"] = {int(ratio): delay for ratio, delay in fit["delays"].items()}
    pump = loop.pump_filter_figures((folder / "pump_filter/pump_filter.log").read_text())
    return float(match.group(1)), characterisation, pump


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the loop bench's folder of one corner")
    args = parser.parse_args()
    vdd, characterisation, pump = recorded_inputs(args.folder)
    fit, case = characterisation["fit"], characterisation["case"]
    print(f"loop: reading {args.folder} at {vdd} V, settling from {case['start_error_ps']:+.0f} ps "
          f"with the word stepping from {case['word']} to {case['step_word']}", flush=True)

    # Rebuild the settling run's start and response
    start_voltage = loop.tuning_voltage(types.SimpleNamespace(vdd=vdd), fit, case["word"])
    data = waveform.read_wrdata(Path(args.folder) / "settling/settling.txt")
    response = loop.settling_response(data, vdd)
    figures = loop.model_agreement(vdd, fit, characterisation["dtc"], pump, case, start_voltage,
                                   response)
    print(f"loop: recorded run gives step_error_pct {figures['step_error_pct']:.4g}")


if __name__ == "__main__":
    main()
