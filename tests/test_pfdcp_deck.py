"""PFD and pump held deck tests"""

import re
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
    assert any(line.startswith("tran 1p 134n 0 197.3p") for line in lines)


def source_corners(lines, name):
    """Return the PWL corner times of one source of the sweep deck, in seconds."""
    params = {}
    for line in lines:
        if line.startswith(".param"):
            for key, value in re.findall(r"(\w+)=(\S+)", line):
                params[key] = evaluate(value, params)
    start = next(i for i, line in enumerate(lines) if line.startswith(name + " "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    values = [evaluate(token, params) for token in re.findall(r"\{[^}]*\}|\S+", text.split("pwl(", 1)[1])
              if token != ")"]
    return values[0::2], values[1::2]


def evaluate(expression, params):
    """Evaluate a deck expression of numbers with p or n suffixes and parameters."""
    text = expression.strip("{})")
    text = re.sub(r"(\d+(?:\.\d+)?)([pn])\b", lambda m: f"({m[1]}e{-12 if m[2] == 'p' else -9})", text)
    return float(eval(text, {"__builtins__": {}}, dict(params)))


def pacer_windows(lines):
    """Return the spans in which the pacer's gate is fully on."""
    times, levels = source_corners(lines, "vpace_gate")
    on = [times[i] for i in range(1, len(times)) if levels[i] == 1 and levels[i - 1] == 0]
    off = [times[i] for i in range(1, len(times)) if levels[i] == 1 and levels[i + 1] == 0]
    return list(zip(on, off))


def divider_edges(lines):
    """Return the start of each rising divider edge of the sweep deck."""
    times, levels = source_corners(lines, "vdiv")
    return [times[i] for i in range(1, len(times) - 1) if levels[i] == 0 and levels[i + 1] > 0]


def test_sweep_pacer_covers_every_cycle(corner):
    lines = pfdcp.sweep_deck(corner)
    windows = pacer_windows(lines)
    divider = divider_edges(lines)
    print(windows)
    assert len(windows) == len(divider) == 17
    for k, (div, (on, off)) in enumerate(zip(divider, windows)):
        ref = pfdcp.T_FIRST + k * pfdcp.T_REF
        assert on <= min(ref, div) - 100e-12
        assert off >= max(ref, div) + 1.4e-9
        assert off - on < pfdcp.T_REF / 2


def test_sweep_pacer_check_fails_on_a_shifted_window(corner):
    lines = pfdcp.sweep_deck(corner)
    row = next(i for i, line in enumerate(lines) if line.startswith("+ {t0+15*period-lead}"))
    lines[row] = lines[row].replace("+1000p+tail", "+tail")
    windows = pacer_windows(lines)
    divider = divider_edges(lines)
    assert divider[15] + 1.4e-9 > windows[15][1]


def test_sweep_pacer_without_gate_fails(corner):
    lines = [line for line in pfdcp.sweep_deck(corner) if not line.startswith("vpace_gate")]
    with pytest.raises(StopIteration):
        pacer_windows(lines)
