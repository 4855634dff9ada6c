"""Release of the divider domain, with the logic's own parameters."""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))


def test_divider_domain_release_after_sixteen_edges():
    from cocotb_tools.runner import get_runner

    build_dir = ROOT / "build" / "cocotb" / "release_default"
    runner = get_runner("icarus")
    runner.build(
        sources=sorted((ROOT / "rtl").glob("*.sv")),
        hdl_toplevel="spreadclock_ctrl",
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        hdl_toplevel="spreadclock_ctrl",
        test_module="release_bench",
        build_dir=build_dir,
    )
    print(f"cocotb results in {results}")

    # Refuse a run that executed no test
    cases = ElementTree.parse(results).getroot().iter("testcase")
    names = [case.get("name") for case in cases]
    assert names == ["divider_domain_waits_for_sixteen_edges"], names
