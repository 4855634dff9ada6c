"""VCO start and settled state tests"""

import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from spreadclock.waveform import Waveform  # noqa: E402


def tank_run(frequency, common, tail, stop=25e-9, sag=0.0, tau=8e-9):
    """Return a tank and tail waveform whose frequency settles by sag with time constant tau."""
    time = np.arange(0, stop, 2e-12)
    rate = frequency * (1 - sag * np.exp(-time / tau))
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * np.diff(time))])
    swing = 0.35 * np.sin(phase)
    return Waveform(time, np.array([common + swing, common - swing, tail + 0.05 * np.cos(2 * phase)]))


def test_settled_state_reads_the_last_window():
    print("3.2 GHz, common mode 0.41 V, tail 0.79 V at 1.2 V")
    state = loop.settled_state(tank_run(3.2e9, 0.41, 0.79), 1.2)
    assert state["frequency"] == pytest.approx(3.2e9, rel=1e-6)
    assert abs(state["change"]) < 1e-6
    assert state["common_mode"] == pytest.approx(0.41, abs=1e-4)
    assert state["tail_drop"] == pytest.approx(0.41, abs=2e-3)


def test_settled_state_sees_a_settling_run():
    print("0.37 % low at the start, 8 ns recovery")
    state = loop.settled_state(tank_run(3.2e9, 0.41, 0.79, sag=0.0037), 1.2)
    assert state["change"] > 1e-4
    assert state["frequency"] < 3.2e9
    rising = loop.settled_state(tank_run(3.2e9, 0.41, 0.79, sag=-0.0037), 1.2)
    assert rising["change"] < -1e-4


def test_settled_state_refuses_a_short_run():
    with pytest.raises(ValueError):
        loop.settled_state(tank_run(3.2e9, 0.41, 0.79, stop=15e-9), 1.2)


def corner_at(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return types.SimpleNamespace(name="tt", vdd=1.2, netlist=header, header=header, workdir=tmp_path)


def test_deck_starts_at_the_given_state(tmp_path):
    start = {"common_mode": 0.4012, "tail_drop": 0.3987, "frequency": 3.2e9}
    deck = "\n".join(loop.vco_deck(corner_at(tmp_path), 16, 0.6, start, 25e-9))
    print(deck.splitlines()[-8:])
    assert ".param cm=0.40120 tail=0.80130" in deck
    assert "v(tank_p)={cm+0.01}" in deck and "v(tank_n)={cm-0.01}" in deck
    assert "v(xvco.tail)={tail}" in deck
    assert "alterparam" not in deck


def test_deck_from_rest_takes_its_operating_point(tmp_path):
    deck = loop.vco_deck(corner_at(tmp_path), 16, 0.6, None, 75e-9)
    control = deck[deck.index(".control"):]
    assert control[1] == "op"
    assert control.index("reset") < next(index for index, line in enumerate(control)
                                         if line.startswith("tran"))


def test_running_start_names_the_lock_state():
    fit = {"lock_state": {"common_mode": 0.405, "tail_drop": 0.4, "frequency": 3.2e9}}
    line = loop.running_start(types.SimpleNamespace(vdd=1.26), fit, "xtop.xcore.xosc.")
    print(line)
    assert "v(xtop.xcore.xosc.tank_p)=0.4150" in line
    assert "v(xtop.xcore.xosc.tank_n)=0.3950" in line
    assert "v(xtop.xcore.xosc.xvco.tail)=0.8600" in line


def test_nearest_state_prefers_the_band():
    loop.VCO_STATES["nearest"] = [{"band": 0, "vtune": 0.6, "name": "a"},
                                  {"band": 15, "vtune": 0.3, "name": "b"},
                                  {"band": 15, "vtune": 0.9, "name": "c"}]
    corner = types.SimpleNamespace(name="nearest", vdd=1.2)
    assert loop.nearest_state(corner, 16, 0.8)["name"] == "c"
    assert loop.nearest_state(corner, 2, 0.3)["name"] == "a"
    del loop.VCO_STATES["nearest"]


def test_window_figure_takes_the_worst_magnitude():
    loop.VCO_STATES["worst"] = [{"change": 2e-5}, {"change": -7e-5}, {"change": 5e-5}]
    assert loop.window_error_pct(types.SimpleNamespace(name="worst")) == pytest.approx(7e-3)
    loop.VCO_STATES["worst"].reverse()
    assert loop.window_error_pct(types.SimpleNamespace(name="worst")) == pytest.approx(7e-3)
    del loop.VCO_STATES["worst"]
    with pytest.raises(SystemExit):
        loop.window_error_pct(types.SimpleNamespace(name="worst"))
