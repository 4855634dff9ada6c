"""Stop detector of the loop bench's settling run, in Icarus."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))


def test_settling_detector_stops_only_on_a_window_that_holds():
    from cocotb_tools.runner import get_runner

    build_dir = ROOT / "build" / "cocotb" / "settling_detector"
    runner = get_runner("icarus")
    runner.build(
        sources=sorted((ROOT / "rtl").glob("*.sv"))
        + [ROOT / "benches/behavioural/settling_top.v", ROOT / "benches/behavioural/oscillator_divider.v"],
        hdl_toplevel="settling_top",
        build_dir=build_dir,
        parameters={"T_REF": 8000.0, "LOCK_AFTER": 0.0, "WINDOW": 16, "LIMIT": 25.0,
                    "TREND": 5.0, "HOLD": 6},
        timescale=("1ps", "1fs"),
        always=True,
    )
    results = runner.test(hdl_toplevel="settling_top", test_module="settling_bench",
                          build_dir=build_dir)
    print(f"cocotb results in {results}")

    # Refuse a run that executed no test or failed one
    cases = list(ElementTree.parse(results).getroot().iter("testcase"))
    assert [case.get("name") for case in cases] == ["stops_only_on_a_window_that_holds"]
    assert not any(case.find("failure") is not None or case.find("error") is not None for case in cases)
