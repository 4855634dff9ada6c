"""Release of the divider domain, with the logic's own parameters."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

from icarus import run_icarus  # noqa: E402


def test_divider_domain_release_after_sixteen_edges():
    # Take the manual mode, which starts the clk_div domain without the start timer
    names = run_icarus("spreadclock_ctrl", "release_bench", "release_default",
                       parameters={"RESET_MANUAL": 1})

    # Refuse a run that executed no test
    assert names == ["divider_domain_waits_for_sixteen_edges"], names
