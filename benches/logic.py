#!/usr/bin/env python3
"""Logic bench: spreadclock_ctrl in Icarus closed around the phase model."""

import json
import os
import resource
import shutil
import sys
import time
from pathlib import Path

from looplib import run_cocotb

ROOT = Path(__file__).resolve().parents[1]
RESULTS_NAME = "logic_results.json"


def fail(message):
    print(f"logic bench failed: {message}", flush=True)
    sys.exit(1)


def read_results(path):
    """Cases and failed checks from the results file; a missing or garbled file raises ValueError."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not JSON: {error}") from error
    cases = results.get("cases") if isinstance(results, dict) else None
    if not isinstance(cases, list) or not cases:
        raise ValueError(f"{path} holds no case")

    summary = []
    for case in cases:
        if not isinstance(case, dict) or not isinstance(case.get("name"), str):
            raise ValueError(f"{path} holds a case without a name")
        checks = case.get("checks")
        if not isinstance(checks, list) or not checks:
            raise ValueError(f"case {case['name']} holds no check")
        for check in checks:
            if (not isinstance(check, dict) or not isinstance(check.get("name"), str)
                    or not isinstance(check.get("passed"), bool)):
                raise ValueError(f"case {case['name']} holds a garbled check")
        failed = [check for check in checks if not check["passed"]]
        summary.append((case["name"], len(checks), failed))
    return summary


def report(summary):
    """Print one line per case and the totals; return the number of failed checks."""
    failures = 0
    for name, count, failed in summary:
        failures += len(failed)
        if failed:
            first = failed[0]
            print(f"case {name}: FAIL, {len(failed)} of {count} checks missed, first: "
                  f"{first['name']} {first.get('detail', '')}".rstrip(), flush=True)
            for check in failed[1:]:
                print(f"  missed: {check['name']} {check.get('detail', '')}".rstrip(), flush=True)
        else:
            print(f"case {name}: pass, {count} checks", flush=True)
    print(f"failures = {failures}", flush=True)
    print(f"cases = {len(summary)}", flush=True)
    return failures


def run_bench(work):
    """Build and run the cocotb bench; return the names of the cocotb tests that ran."""
    cases = run_cocotb(work, "logic_bench", {"LOGIC_RESULTS": str(work / RESULTS_NAME)})
    return [case.get("name") for case in cases]


def main():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        fail("iverilog or vvp not found")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / RESULTS_NAME
    results.unlink(missing_ok=True)

    started = time.monotonic()
    try:
        tests = run_bench(work)
    except Exception as error:  # noqa: BLE001
        fail(f"the cocotb run did not complete: {type(error).__name__}: {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cocotb run took {time.monotonic() - started:.0f} s, "
          f"{used.ru_utime + used.ru_stime:.0f} s of CPU", flush=True)

    try:
        summary = read_results(results)
    except ValueError as error:
        fail(str(error))
    if len(summary) != len(tests):
        fail(f"{len(tests)} cocotb tests ran but {len(summary)} cases were recorded")
    report(summary)


if __name__ == "__main__":
    main()
