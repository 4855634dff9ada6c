#!/usr/bin/env python3
"""Reset test of spreadclock_ctrl in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CHECKPOINTS = [
    "in_reset",
    "after_reset",
    "after_en",
    "apb_read_0a",
    "clk_div_running",
    "apb_read_00",
    "manual_gate_open",
    "manual_stopping",
    "after_disable",
    "auto_after_en",
    "auto_clk_div_running",
    "auto_stopping",
    "auto_after_disable",
]


def fail(message):
    print(f"reset test failed: {message}", flush=True)
    sys.exit(1)


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    work.mkdir(parents=True, exist_ok=True)
    vvp_file = work / "reset_tb.vvp"

    # Compile the RTL with the testbench
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        fail("no RTL sources")
    sources.append(str(ROOT / "benches" / "logic" / "reset_tb.sv"))
    print("compiling", len(sources), "files", flush=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(vvp_file), *sources],
        capture_output=True, text=True,
    )
    print(build.stdout + build.stderr, end="", flush=True)
    if build.returncode != 0:
        fail(f"iverilog returned {build.returncode}")

    # Run with clk_div stopped through reset
    print("running reset_tb", flush=True)
    run = subprocess.run(["vvp", "-n", str(vvp_file)], capture_output=True, text=True, cwd=work)
    print(run.stdout + run.stderr, end="", flush=True)
    if run.returncode != 0:
        fail(f"vvp returned {run.returncode}")

    # Read the checkpoints back
    unknown = {}
    sequencer_errors = None
    done = False
    for line in run.stdout.splitlines():
        if match := re.fullmatch(r"unknown (\w+) (\d+)", line.strip()):
            unknown[match[1]] = unknown.get(match[1], 0) + int(match[2])
        elif match := re.fullmatch(r"sequencer_errors (\d+)", line.strip()):
            sequencer_errors = int(match[1])
        elif line.strip() == "reset_tb done":
            done = True

    missing = [name for name in CHECKPOINTS if name not in unknown]
    if missing or not done or sequencer_errors is None:
        fail(f"incomplete run, missing {missing or 'the summary'}")

    print(f"unknown_outputs = {sum(unknown.values())}", flush=True)
    if sequencer_errors:
        fail(f"{sequencer_errors} sequencer checks failed")


if __name__ == "__main__":
    main()
