"""Planted band search reset fault against the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def copy_tree(target):
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / folder, target / folder)
    shutil.copy(ROOT / "benches/reset.py", target / "benches/reset.py")


def unknown_outputs(tree):
    run = subprocess.run([sys.executable, str(tree / "benches/reset.py")], capture_output=True,
                         text=True, env={**os.environ, "SIGNOFF_DIR": str(tree / "run")})
    print(run.stdout[-2000:], flush=True)
    found = re.search(r"^unknown_outputs = (\d+)$", run.stdout, flags=re.M)
    assert found, "the reset test printed no figure"
    return int(found[1])


def test_reset_test_catches_a_band_register_without_reset(tmp_path):
    clean, faulty = tmp_path / "clean", tmp_path / "faulty"
    copy_tree(clean)
    copy_tree(faulty)

    # Apply the deliberate bug to the second copy only
    patch = ROOT / "tests/faults/band_search_reset.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=faulty,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    assert unknown_outputs(clean) == 0
    assert unknown_outputs(faulty) > 0
