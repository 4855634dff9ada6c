"""Stop detector of the loop bench's settling run, in Icarus."""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from icarus import run_icarus  # noqa: E402
from spreadclock import settling  # noqa: E402

LIMIT = loop.LOCK_LIMIT * 1e12
DRIFT = loop.DRIFT_LIMIT * 1e12
WINDOW = loop.LOCK_WINDOW


def expected_stop(errors):
    """Return where the Python rule first holds on the errors, as the bench judges them."""
    if any(error is None for error in errors):
        return None
    values = np.round(np.array(errors, dtype=float), 3) * 1e-12
    return settling.first_hold(values, WINDOW, LIMIT * 1e-12, DRIFT * 1e-12)


def cases():
    k = np.arange(80)
    over = 1.2 * DRIFT / (WINDOW - 1)
    under = 0.8 * DRIFT / (WINDOW - 1)
    sequences = {
        "reference edges without divider edges": [None] * 30,
        "a steady error just over the limit": [LIMIT + 1] * 40,
        "a steady negative error just over the limit": [-LIMIT - 1] * 40,
        "one outlier in every window": [LIMIT + 3 if index % 10 == 0 else 5.0 for index in range(60)],
        "a rising ramp over the drift": list(-10 + over * k[:60]),
        "a falling ramp over the drift": list(10 - over * k[:60]),
        "a rising ramp under the drift": list(-10 + under * k[:40]),
        "a falling ramp under the drift": list(10 - under * k[:40]),
        "a tail from +320 ps": list(320 * np.exp(-k / 12) - 6),
        "a tail from -320 ps": list(-320 * np.exp(-k / 12) + 6),
    }
    return [{"label": label, "errors": [None if error is None else round(float(error), 3)
                                        for error in errors],
             "stop": expected_stop(errors)} for label, errors in sequences.items()]


def test_the_cases_exercise_both_outcomes():
    stops = {case["label"]: case["stop"] for case in cases()}
    print(stops)
    assert stops["a rising ramp under the drift"] == WINDOW
    assert stops["a falling ramp under the drift"] == WINDOW
    assert stops["a rising ramp over the drift"] is None
    assert stops["a steady error just over the limit"] is None
    assert WINDOW < stops["a tail from +320 ps"] < 80
    assert stops["a tail from -320 ps"] == stops["a tail from +320 ps"]


def test_settling_detector_follows_the_bench_rule():
    # Judge the detector with the limits that the loop bench gives it
    parameters = {"T_REF": loop.T_REF * 1e12, "LOCK_AFTER": 0.0, "WINDOW": WINDOW,
                  "LIMIT": LIMIT, "DRIFT": DRIFT}
    names = run_icarus("settling_top", "settling_bench", "settling_detector",
                       sources=loop.SETTLING_SOURCES, parameters=parameters,
                       timescale=("1ps", "1fs"), extra_env={"SETTLING_CASES": json.dumps(cases())})

    # Refuse a run that executed no test
    assert names == ["stops_on_the_first_window_that_holds"], names
