"""Stop detector of the loop bench's settling run, in Icarus."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from icarus import run_icarus  # noqa: E402


def test_settling_detector_stops_only_on_a_window_that_holds():
    # Judge the detector with the limits that the loop bench gives it
    parameters = {"T_REF": loop.T_REF * 1e12, "LOCK_AFTER": 0.0, "WINDOW": loop.LOCK_WINDOW,
                  "LIMIT": loop.STOP_LIMIT * 1e12, "TREND": loop.TREND_LIMIT * 1e12}
    names = run_icarus("settling_top", "settling_bench", "settling_detector",
                       sources=loop.SETTLING_SOURCES, parameters=parameters,
                       timescale=("1ps", "1fs"))

    # Refuse a run that executed no test
    assert names == ["stops_only_on_a_window_that_holds"], names
