"""MASH1-1 and DTC code of the logic, closed form and RTL."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cocotb"))

from icarus import run_icarus  # noqa: E402
from mash_reference import (  # noqa: E402
    MODULUS,
    dtc_codes,
    edge_error_16,
    edge_residual_steps,
    expected_sequences,
    mash_closed_form,
)


def mash_recursive(frac, steps):
    """Plain accumulator MASH1-1, written apart from the closed form."""
    residue1 = residue2 = carry2_last = 0
    offsets, residues = [], []
    for _ in range(steps):
        residue1 += frac
        carry1, residue1 = divmod(residue1, MODULUS)
        residue2 += residue1
        carry2, residue2 = divmod(residue2, MODULUS)
        offsets.append(carry1 + carry2 - carry2_last)
        residues.append(residue2)
        carry2_last = carry2
    return np.array(offsets), np.array(residues)


@pytest.mark.parametrize("word", [25.472, 25.5, 25.531, 25.6])
def test_closed_form_matches_accumulators(word):
    frac = round((word - 25) * MODULUS)
    offset, residue2 = mash_closed_form(frac, 2000)
    offset_ref, residue2_ref = mash_recursive(frac, 2000)
    print(f"word {word}: offsets {sorted(set(offset))}")
    assert np.array_equal(offset, offset_ref)
    assert np.array_equal(residue2, residue2_ref)
    assert set(offset) <= {-1, 0, 1, 2}
    assert abs(offset.mean() - frac / MODULUS) < 2 / 2000


def test_edge_error_is_accumulated_ratio_error():
    frac = round(0.5 * MODULUS)
    offset, residue2 = mash_closed_form(frac, 64)
    accumulated = np.cumsum(offset * MODULUS - frac) / MODULUS
    exact = (np.concatenate(([0], residue2[:-1])) - residue2) / MODULUS
    assert np.allclose(accumulated, exact)
    assert np.all(np.abs(exact) < 1)

    # Word 25.5 cycles through four edges
    print("word 25.5 edge errors:", exact[:8])
    assert set(np.round(exact, 6)) == {-0.5, 0.0, 0.5}


def test_residual_catches_a_code_one_edge_late():
    frac, gain = round(0.537 * MODULUS), round(90.0 * 256)
    p_values, codes = expected_sequences(frac, gain, 300, lead=1)
    good = np.max(np.abs(edge_residual_steps(p_values, codes, frac, gain, 1)))
    late = np.max(np.abs(edge_residual_steps(p_values, np.roll(codes, 1), frac, gain, 1)))
    print(f"residual aligned {good:.3f} steps, code one edge late {late:.3f} steps")
    assert good < 1 + 2**-7
    assert late > 10


def test_error_feedback_keeps_the_mean():
    errors = edge_error_16(mash_closed_form(round(0.51 * MODULUS), 4000)[1])
    gain = round(77.3 * 256)
    codes = dtc_codes(errors, gain)
    exact = 128 + gain / 256 * errors / 65536

    # Truncating the product to 8 fraction bits leaves a bias of half an LSB
    assert abs(codes.mean() - exact.mean()) < 2**-7
    assert np.max(np.abs(codes - exact)) < 1 + 2**-7


@pytest.mark.parametrize("lead, release", [(1, 16), (0, 16), (1, 0)])
def test_rtl_against_closed_form(lead, release):
    names = run_icarus("spreadclock_ctrl", "mash_bench", f"lead{lead}_release{release}",
                       parameters={"RATIO_LEAD": lead, "RELEASE_EDGES": release},
                       extra_env={"RATIO_LEAD": str(lead)})

    # Refuse a run that executed no test
    assert names == ["word_25_5", "random_words", "clipped_and_disabled", "cubic_term"], names


def test_cosim_smoke_against_closed_form():
    import re
    import subprocess

    from mash_reference import P_INTEGER

    # Build the wrapper as the loop bench does
    vvp_file = ROOT / "build" / "logic" / "cosim_smoke.vvp"
    vvp_file.parent.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(ROOT / "benches" / "logic" / "spreadclock_cosim.sv"))
    subprocess.run(
        ["iverilog", "-g2012", "-s", "spreadclock_cosim", "-o", str(vvp_file), *sources],
        check=True,
    )

    # Run the smoke deck from the project root
    print("running benches/logic/cosim_smoke.sp", flush=True)
    run = subprocess.run(
        ["ngspice", "-b", "benches/logic/cosim_smoke.sp"],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    samples = [
        (int(match[1]), round(float(match[2])), round(float(match[3])))
        for match in re.finditer(r"^sample (\d+) p (\S+) code (\S+)$", run.stdout, re.M)
    ]
    assert [index for index, _, _ in samples] == list(range(240)), "sample lines missing"
    figures = dict(re.findall(r"^(\w+_(?:run|start|ns))\s*=\s*(\S+)", run.stdout, re.M))
    assert float(figures["bias_pd_run"]) < 0.1
    assert float(figures["cp_hold_run"]) < 0.1
    assert float(figures["out_en_start"]) < 0.1
    assert float(figures["out_en_run"]) > 1.1
    assert abs(float(figures["gate_open_ns"]) - 2000) < 1
    assert round(float(figures["trim_run"])) == 64

    # Find where the modulator starts, then compare every later edge
    p_values = np.array([p for _, p, _ in samples])
    codes = np.array([code for _, _, code in samples])
    steps = 200
    p_expected, codes_expected = expected_sequences(0x89374C, 0x4E00, steps, lead=0)
    starts = [
        start for start in range(len(samples) - steps + 1)
        if np.array_equal(p_values[start:start + steps], p_expected)
        and np.array_equal(codes[start:start + steps], codes_expected)
    ]
    print(f"modulator starts at sample {starts}, p {p_values[:8]}..., code {codes[:8]}...")
    assert len(starts) == 1, "co-simulated sequences differ from the closed form"
    assert np.all(p_values[:starts[0]] == P_INTEGER) and np.all(codes[:starts[0]] == 128)
