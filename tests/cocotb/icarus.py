"""Icarus runs of the cocotb benches"""

import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LOGIC_SOURCES = sorted((ROOT / "rtl").glob("*.sv"))


def run_icarus(toplevel, test_module, build_name, sources=LOGIC_SOURCES, parameters=None,
               timescale=("1ns", "1ps"), extra_env=None):
    """Build and run a cocotb bench in Icarus, and return the names of the tests it ran.

    The runner exits when a test fails, so a returned list means every test passed.
    """
    from cocotb_tools.runner import get_runner

    build_dir = ROOT / "build" / "cocotb" / build_name

    # The runner hands this process's path to the simulator's Python
    shared = str(ROOT / "benches" / "logic")
    if shared not in sys.path:
        sys.path.insert(0, shared)
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=build_dir,
                 parameters=parameters or {}, timescale=timescale, always=True)
    results = runner.test(hdl_toplevel=toplevel, test_module=test_module, build_dir=build_dir,
                          extra_env=extra_env or {})
    print(f"cocotb results in {results}", flush=True)
    return [case.get("name") for case in ElementTree.parse(results).getroot().iter("testcase")]
