"""VCO window post tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/vco_windows.txt"


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/vco_post.py")], capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(folder), "PATH": ""})


def test_worst_window(tmp_path):
    (tmp_path / "vco_windows.txt").write_text(CASE.read_text())
    result = post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "worst at band 7, vtune 0.900 V" in result.stdout
    value = float(result.stdout.split("window_error_pct = ")[1])
    assert value == pytest.approx(8e-3, rel=1e-3)


@pytest.mark.parametrize("garble", ["missing", "header", "short", "column", "text", "negative"])
def test_garbled_table_fails(tmp_path, garble):
    lines = CASE.read_text().splitlines()
    if garble == "header":
        lines = lines[1:]
    elif garble == "short":
        lines = lines[:40]
    elif garble == "column":
        lines[5] = " ".join(lines[5].split()[:4])
    elif garble == "text":
        lines[5] = lines[5].replace("1.2", "nan?")
    elif garble == "negative":
        fields = lines[5].split()
        fields[4] = "-" + fields[4]
        lines[5] = " ".join(fields)
    if garble != "missing":
        (tmp_path / "vco_windows.txt").write_text("\n".join(lines) + "\n")
    result = post(tmp_path)
    print(result.stderr)
    assert result.returncode != 0
    assert "window_error_pct" not in result.stdout
