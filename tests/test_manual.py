"""Manual sequence timing and output phases"""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from spreadclock import manual

ROOT = Path(__file__).resolve().parents[1]

FIXED = """edge en 1 1003.300
edge bias_pd 0 1020.000
edge cp_hold 0 1020.000
edge cp_preset 0 1020.000
edge out_en 1 3020.000
edge en 0 9003.300
edge cp_hold 1 9020.000
edge cp_preset 1 9020.000
edge out_en 0 9020.000
edge bias_pd 1 9052.000
manual_tb done
"""


def bench_module():
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("outpath_manual", ROOT / "benches" / "outpath_manual.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def square(period, high, cycles, step=1e-12):
    t = np.arange(0, cycles * period, step)
    return t, np.where((t % period) < high, 1.2, 0.0)


def test_timing_of_the_manual_sequence():
    print("gate 2 us after the bias on enable, bias 32 ns after the gate on disable")
    timing = manual.sequence_timing(manual.read_edges(FIXED))
    assert timing["enable"]["bias_pd"] == 0
    assert timing["enable"]["out_en"] == pytest.approx(2000e-9)
    assert timing["disable"]["out_en"] == 0
    assert timing["disable"]["bias_pd"] == pytest.approx(32e-9)


def test_swapped_disable_order_shows():
    print("a bias that powers down first leads the gate")
    swapped = FIXED.replace("edge out_en 0 9020.000\nedge bias_pd 1 9052.000",
                            "edge bias_pd 1 9020.000\nedge out_en 0 9052.000")
    timing = manual.sequence_timing(manual.read_edges(swapped))
    assert timing["disable"]["bias_pd"] == 0
    assert timing["disable"]["out_en"] == pytest.approx(32e-9)


def test_one_edge_sequence_gives_zero_offsets():
    print("every control on one edge")
    same = FIXED.replace("edge out_en 1 3020.000", "edge out_en 1 1020.000")
    timing = manual.sequence_timing(manual.read_edges(same))
    assert set(timing["enable"].values()) == {0.0}


@pytest.mark.parametrize("text", [
    FIXED.replace("manual_tb done\n", ""),
    FIXED.replace("edge out_en 1 3020.000", "edge out_en one 3020.000"),
    FIXED.replace("edge bias_pd 1 9052.000", "edge bias_pd 1 8000.000"),
])
def test_garbled_printout_fails(text):
    print("an unfinished, unreadable or backward printout must fail")
    with pytest.raises(ValueError):
        manual.sequence_timing(manual.read_edges(text))


@pytest.mark.parametrize("text", [
    FIXED.replace("edge out_en 1 3020.000\n", ""),
    FIXED.replace("edge out_en 1 3020.000\n", "edge out_en 1 3020.000\nedge out_en 0 3028.000\n"
                  "edge out_en 1 3036.000\n"),
    FIXED.replace("edge en 0 9003.300\n", ""),
])
def test_missing_or_repeated_edge_fails(text):
    print("a control that never switches or switches three times must fail")
    with pytest.raises(ValueError):
        manual.sequence_timing(manual.read_edges(text))


def test_shortest_phase_in_either_order():
    print("a 40 ps runt early and late, and one before the judged window")
    t, v = square(312.5e-12, 156e-12, 20)
    for where in (3, 15):
        runt = v.copy()
        cut = (t > where * 312.5e-12 + 200e-12) & (t < where * 312.5e-12 + 240e-12)
        runt[cut] = 1.2 - runt[cut]
        width, start = manual.shortest_phase(t, runt, 0.6, 0.0)
        assert width == pytest.approx(40e-12, abs=2e-12)
        assert start == pytest.approx(where * 312.5e-12 + 200e-12, abs=2e-12)
        width, _ = manual.shortest_phase(t, runt, 0.6, 2e-9)
        assert width == pytest.approx(40e-12 if where == 15 else 156e-12, abs=2e-12)


def test_shortest_phase_is_not_the_period():
    print("a 30 % wave gives its low phase's complement, not the period")
    t, v = square(312.5e-12, 93.75e-12, 20)
    width, _ = manual.shortest_phase(t, v, 0.6, 0.0)
    assert width == pytest.approx(93.75e-12, abs=2e-12)


def test_flat_output_fails():
    print("an output that never toggles must fail")
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(ValueError):
        manual.shortest_phase(t, np.zeros_like(t), 0.6, 0.0)


def test_crossings_after_and_swing():
    print("crossings after a time and the span of a 0.4 V sine")
    t = np.linspace(0, 10e-9, 20001)
    v = 0.2 * np.sin(2 * np.pi * 1e9 * t)
    assert manual.crossings_after(t, v, 0.0, 5.25e-9) == 9
    assert manual.swing(t, v, 2e-9, 4e-9) == pytest.approx(0.4, abs=1e-3)
    with pytest.raises(ValueError):
        manual.swing(t, v, 11e-9, 12e-9)


def test_disable_deck_follows_the_logic():
    print("the disable deck steps each control at the logic's own offset")
    bench = bench_module()
    timing = manual.sequence_timing(manual.read_edges(FIXED))
    fit = {"band": 16, "vlock": 0.75, "lock_state": {"common_mode": 0.4, "tail_drop": 0.4}}

    class Corner:
        vdd = 1.2
        netlist = ROOT / "README.md"
        header = ROOT / "README.md"

    lines, first = bench.disable_deck(Corner, fit, timing, 2)
    sources = {line.split()[0]: line for line in lines if line.startswith("v") and "_l " in line}
    assert first == pytest.approx(bench.DISABLE_AT + 2 * bench.PERIOD / bench.PHASES)
    assert f"{first:.5e} 1.2 {first + bench.LOGIC_EDGE:.5e} 0" in sources["vout_en_l"]
    assert f"{first + 32e-9:.5e} 0 {first + 32e-9 + bench.LOGIC_EDGE:.5e} 1.2" in sources["vbias_pd_l"]

    # The oscillator half keeps its tank at the top and the gate's clear on bias_pd
    assert any(line.startswith("xvco ") and " tank_p tank_n" in line for line in lines)
    assert any(line.startswith("xout ") and line.split()[6:8] == ["out_en_b", "bias_pd_b"] for line in lines)
    assert not any(line.startswith("xmmd") for line in lines)
