"""PFD and pump held deck tests"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import pfdcp  # noqa: E402
from looplib import Corner  # noqa: E402


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    return Corner("tt", 1.2, 27.0, header, netlist, tmp_path, 10.0)


def test_held_chains_straddle_zero_at_three_voltages():
    chains = pfdcp.held_chains(1.14)
    print(chains)
    assert sorted(volts for _, volts, _ in chains) == pytest.approx([0.3, 0.3, 0.57, 0.57, 0.84, 0.84])
    for level in ("lo", "mid", "hi"):
        signs = sorted(sign for name, _, sign in chains if name.startswith(level + "_"))
        assert signs == [-1, 1]


def test_held_deck_holds_each_error_and_caps_the_loop(corner):
    text = "\n".join(pfdcp.held_deck(corner))
    print(text[-1500:])
    for name, volts, sign in pfdcp.held_chains(corner.vdd):
        delay = pfdcp.T_FIRST - pfdcp.PATH_SKEW + sign * pfdcp.HELD_ERROR
        assert f"vdiv_{name} div_{name} 0 pulse(0 1.2 {delay:.4e}" in text
        assert f".ic v(x{name}.vt_lpf)={volts:.4f}" in text
        assert f"integ i(v.x{name}.vmeter)" in text
    assert "dtc_pair" in text and "xbbpd" in text and "xrefbuf" in text
    assert f"let cap = {pfdcp.HELD_CAP}" in text
    assert "while n < cap" in text and "break" in text


def test_sweep_deck_keeps_the_sweep(corner):
    lines = pfdcp.sweep_deck(corner)
    assert lines[0] == "PFD and charge pump into the loop filter"
    assert f".include {corner.header}" in lines
    assert sum("sg13g2_stdcell.spice" in line for line in lines) == 1
    assert any(line.startswith("tran 1p 134n 0 2.1p") for line in lines)
