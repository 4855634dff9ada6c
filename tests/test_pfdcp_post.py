"""PFD and pump charge transfer post tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "python"))

import pfdcp_post  # noqa: E402
from spreadclock import waveform  # noqa: E402

VDD = 1.2
ICP = 305e-6
PERIOD = 8e-9
FIRST = 1.5e-9
EDGE = 20e-12
DELAY = 100e-12
RESET = 200e-12
GATE_DELAY = 60e-12
ERRORS_PS = [0, 0, 0, 10, -10, 25, -25, 50, -50, 250, -250, 500, -500, 750, -750, 1000, -1000]
NAMES = ("v(ref)", "v(div)", "v(up)", "v(dn)", "v(xcp.gup_out)", "v(xcp.gdn_out)",
         "i(vmeter)", "v(vtune)")


def ramp_pulse(time, start, stop):
    """Unit pulse with linear edges that cross one half at start and stop."""
    rise = np.clip((time - start) / EDGE + 0.5, 0, 1)
    fall = np.clip((stop - time) / EDGE + 0.5, 0, 1)
    return rise * fall


def synthetic(step=2e-12, extra_charge=0.0, up_error=None, dn_error=None, dn_depth=None):
    """Tri-state PFD and pump waveforms with known pulse widths and charge.

    up_error and dn_error map a cycle to a gate width error in seconds, dn_depth
    a cycle to the peak of its dn gate pulse as a fraction of the supply.
    """
    up_error, dn_error, dn_depth = up_error or {}, dn_error or {}, dn_depth or {}
    time = np.arange(0, FIRST + len(ERRORS_PS) * PERIOD - 2e-9, step)
    traces = {name: np.zeros_like(time) for name in NAMES}
    for k, error_ps in enumerate(ERRORS_PS):
        ref = FIRST + k * PERIOD
        div = ref + error_ps * 1e-12
        end = max(ref, div) + RESET + DELAY
        up = (ref + DELAY, end)
        dn = (div + DELAY, end)
        traces["v(ref)"] += VDD * ramp_pulse(time, ref, ref + PERIOD / 2)
        traces["v(div)"] += VDD * ramp_pulse(time, div, div + PERIOD / 2)
        traces["v(up)"] += VDD * ramp_pulse(time, *up)
        traces["v(dn)"] += VDD * ramp_pulse(time, *dn)
        traces["v(xcp.gup_out)"] -= VDD * ramp_pulse(
            time, up[0] + GATE_DELAY, up[1] + GATE_DELAY + up_error.get(k, 0.0))
        traces["v(xcp.gdn_out)"] += VDD * dn_depth.get(k, 1.0) * ramp_pulse(
            time, dn[0] + GATE_DELAY, dn[1] + GATE_DELAY + dn_error.get(k, 0.0))
        traces["i(vmeter)"] += ICP * (ramp_pulse(time, *up) - ramp_pulse(time, *dn))
        spot = ref + 3e-9
        traces["i(vmeter)"] += extra_charge / 100e-12 * ramp_pulse(time, spot, spot + 100e-12)
    traces["v(xcp.gup_out)"] += VDD
    traces["v(vtune)"] += VDD / 2
    return waveform.Waveform(time=time, values=np.array([traces[n] for n in NAMES]), names=NAMES)


def write_wrdata(path, wave, drop=None):
    keep = [k for k, name in enumerate(NAMES) if name != drop]
    rows = [" ".join(["time"] + [NAMES[k] for k in keep])]
    for j in range(len(wave.time)):
        rows.append(" ".join(f"{x:.12e}" for x in [wave.time[j], *wave.values[keep, j]]))
    path.write_text("\n".join(rows) + "\n")


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pfdcp_post.py")],
                          env=env, capture_output=True, text=True)


def figures(stdout):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)}


def test_known_offset_and_gain():
    # An extra charge of -Icp times 3 ps a cycle moves the zero to +3 ps
    result = pfdcp_post.measure(synthetic(extra_charge=-ICP * 3e-12), VDD)
    print(f"offset {result['offset_s'] * 1e12:.4f} ps, gain {result['gain_a'] * 1e6:.3f} uA")
    assert result["offset_s"] == pytest.approx(3e-12, abs=0.01e-12)
    assert result["gain_a"] == pytest.approx(ICP, rel=1e-3)
    assert result["gain_error_pct"] == pytest.approx(0, abs=0.01)
    assert result["zero_gain_pct"] == pytest.approx(0, abs=0.05)
    assert result["gate_width_error_s"] == pytest.approx(0, abs=0.01e-12)
    assert result["gate_swing"] == pytest.approx(1.0, abs=1e-6)


def test_offset_sign_follows_charge():
    result = pfdcp_post.measure(synthetic(extra_charge=ICP * 4e-12), VDD)
    assert result["offset_s"] == pytest.approx(-4e-12, abs=0.01e-12)


@pytest.mark.parametrize("up_ps, dn_ps", [(0.7, -1.3), (-1.3, 0.7), (1.3, 0.4), (0.4, 1.3)])
def test_worst_gate_width_in_both_orders(up_ps, dn_ps):
    wave = synthetic(up_error={4: up_ps * 1e-12}, dn_error={11: dn_ps * 1e-12})
    result = pfdcp_post.measure(wave, VDD)
    print(f"up {up_ps} ps, dn {dn_ps} ps: worst {result['gate_width_error_s'] * 1e12:.4f} ps")
    assert result["gate_width_error_s"] == pytest.approx(1.3e-12, abs=0.01e-12)


def test_width_error_keeps_sign_of_worst():
    assert pfdcp_post.width_error([1.0, 2.0, 3.0], [1.5, 1.0, 3.2]) == pytest.approx(-1.0)
    assert pfdcp_post.width_error([1.0, 2.0, 3.0], [0.5, 2.0, 3.2]) == pytest.approx(-0.5)


def test_shallow_gate_swing_is_reported():
    result = pfdcp_post.measure(synthetic(dn_depth={6: 0.8}), VDD)
    assert result["gate_swing"] == pytest.approx(0.8, abs=1e-6)


def test_runt_gate_pulse_fails():
    with pytest.raises(ValueError):
        pfdcp_post.measure(synthetic(dn_depth={6: 0.4}), VDD)


ERRORS = np.array([-1000, -750, -500, -250, -50, -25, -10, 0, 10, 25, 50, 250, 500, 750, 1000]) * 1e-12


def test_line_has_no_gain_error():
    result = pfdcp_post.transfer(ERRORS, ICP * (ERRORS - 2e-12))
    assert result["offset_s"] == pytest.approx(2e-12, abs=1e-16)
    assert result["gain_a"] == pytest.approx(ICP, rel=1e-9)
    assert result["gain_error_pct"] == pytest.approx(0, abs=1e-9)


def test_bump_at_centre_gives_known_gain_error():
    # A bump d at the mean error leaves a residual of d (1 - 1/n) there
    bump = 0.02 * ICP * 1e-9
    charges = ICP * ERRORS
    charges[ERRORS == 0] += bump
    result = pfdcp_post.transfer(ERRORS, charges)
    expected = 100 * bump * (1 - 1 / ERRORS.size) / (ICP * 1e-9)
    print(f"gain error {result['gain_error_pct']:.5f} % against {expected:.5f} %")
    assert result["gain_error_pct"] == pytest.approx(expected, rel=1e-9)


def test_steeper_centre_gives_known_zero_gain():
    near = np.abs(ERRORS) <= 60e-12
    charges = np.where(near, 1.1, 1.0) * ICP * ERRORS
    full = ICP * (1.1 * np.sum(ERRORS[near] ** 2) + np.sum(ERRORS[~near] ** 2)) / np.sum(ERRORS ** 2)
    result = pfdcp_post.transfer(ERRORS, charges)
    assert result["gain_a"] == pytest.approx(full, rel=1e-9)
    assert result["zero_gain_pct"] == pytest.approx(100 * (1.1 * ICP / full - 1), rel=1e-9)


def test_bad_transfer_fails():
    with pytest.raises(ValueError):
        pfdcp_post.transfer(ERRORS, -ICP * ERRORS)
    with pytest.raises(ValueError):
        pfdcp_post.transfer(ERRORS[ERRORS >= 0], ICP * ERRORS[ERRORS >= 0])
    with pytest.raises(ValueError):
        pfdcp_post.transfer(ERRORS / 2, ICP * ERRORS / 2)
    with pytest.raises(ValueError):
        pfdcp_post.transfer(ERRORS, ICP * ERRORS[:-1])
    charges = ICP * ERRORS
    charges[3] = np.nan
    with pytest.raises(ValueError):
        pfdcp_post.transfer(ERRORS, charges)


def test_integrate_known_charge():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where((time > 2e-9) & (time < 5e-9), 1e-3, 0.0)
    assert pfdcp_post.integrate(time, current, 0, 10e-9) == pytest.approx(3e-12, rel=0.01)
    with pytest.raises(ValueError):
        pfdcp_post.integrate(time, current, -1e-9, 5e-9)


def test_whole_post_prints_figures(tmp_path):
    write_wrdata(tmp_path / "pfdcp_wave.txt",
                 synthetic(step=5e-12, extra_charge=-ICP * 2e-12, up_error={9: 0.5e-12}))
    write_wave(tmp_path / "held_wave.txt", synthetic_held(ZEROS, step=10e-12))
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["sweep_offset_ps"] == pytest.approx(2.0, abs=0.01)
    assert result["offset_ps"] == pytest.approx(3.5, abs=0.02)
    assert result["gain_ua"] == pytest.approx(305.0, abs=0.5)
    assert result["gate_width_error_ps"] == pytest.approx(0.5, abs=0.01)


def test_missing_gate_vector_fails(tmp_path):
    write_wrdata(tmp_path / "pfdcp_wave.txt", synthetic(step=5e-12), drop="v(xcp.gdn_out)")
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "xcp.gdn_out" in done.stderr


@pytest.mark.parametrize("case", ["pfdcp_wave_text.txt", "pfdcp_wave_short.txt", None])
def test_garbled_or_missing_input_fails(tmp_path, case):
    if case:
        (tmp_path / "pfdcp_wave.txt").write_text((ROOT / "tests" / "cases" / case).read_text())
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "offset_ps" not in done.stdout


HELD_ERROR = 20e-12


def synthetic_held(zeros_ps, cycles=20, creep_ps=0.0, tau=2.0, step=5e-12):
    """Held chains whose charge a cycle is Icp (e - zero), plus a creep that decays."""
    names, traces = [], []
    time = np.arange(0, FIRST + cycles * PERIOD - 1e-9, step)
    for level in pfdcp_post.LEVELS:
        for side, sign in pfdcp_post.SIDES:
            error = sign * HELD_ERROR
            ref_d, div_d, current = (np.zeros_like(time) for _ in range(3))
            for k in range(cycles):
                ref = FIRST + k * PERIOD
                zero = (zeros_ps[level] + creep_ps * np.exp(-k / tau)) * 1e-12
                charge = ICP * (error - zero)
                ref_d += VDD * ramp_pulse(time, ref, ref + PERIOD / 2)
                div_d += VDD * ramp_pulse(time, ref + error, ref + error + PERIOD / 2)
                current += charge / 200e-12 * ramp_pulse(time, ref + 300e-12, ref + 500e-12)
            name = f"{level}_{side}"
            names += [f"v(x{name}.ref_d)", f"v(x{name}.div_d)", f"i(v.x{name}.vmeter)"]
            traces += [ref_d, div_d, current]
    return waveform.Waveform(time=time, values=np.array(traces), names=tuple(names))


def write_wave(path, wave):
    rows = [" ".join(["time", *wave.names])]
    for j in range(len(wave.time)):
        rows.append(" ".join(f"{x:.12e}" for x in [wave.time[j], *wave.values[:, j]]))
    path.write_text("\n".join(rows) + "\n")


ZEROS = {"lo": -1.5, "mid": -2.5, "hi": 3.5}


def test_held_zeros_at_each_voltage():
    zeros, cycles = pfdcp_post.held(synthetic_held(ZEROS), VDD)
    print({level: round(value * 1e12, 4) for level, value in zeros.items()}, cycles)
    for level, expected in ZEROS.items():
        assert zeros[level] == pytest.approx(expected * 1e-12, abs=0.02e-12)
    assert cycles == 19


@pytest.mark.parametrize("order", [("lo", "mid", "hi"), ("hi", "mid", "lo")])
def test_offset_is_the_worst_voltage_in_both_orders(tmp_path, order):
    zeros = dict(zip(order, [-4.2, 1.0, 3.1]))
    write_wrdata(tmp_path / "pfdcp_wave.txt", synthetic(step=5e-12))
    write_wave(tmp_path / "held_wave.txt", synthetic_held(zeros, step=10e-12))
    done = run_post(tmp_path)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    result = figures(done.stdout)
    assert result["offset_ps"] == pytest.approx(-4.2, abs=0.02)
    assert result[f"offset_{order[0]}_ps"] == pytest.approx(-4.2, abs=0.02)
    assert result["sweep_offset_ps"] == pytest.approx(0.0, abs=0.02)


def test_settled_creep_is_read_at_its_end():
    zeros, _ = pfdcp_post.held(synthetic_held(ZEROS, cycles=24, creep_ps=3.0, tau=2.0), VDD)
    assert zeros["mid"] == pytest.approx(-2.5e-12, abs=0.02e-12)


def test_held_run_still_creeping_fails():
    with pytest.raises(ValueError, match="still moved"):
        pfdcp_post.held(synthetic_held(ZEROS, cycles=14, creep_ps=3.0, tau=6.0), VDD)


def test_held_errors_of_one_sign_fail():
    wave = synthetic_held(ZEROS)
    swapped = list(wave.names)
    late = swapped.index("v(xmid_late.div_d)")
    early = swapped.index("v(xmid_early.div_d)")
    values = wave.values.copy()
    values[early] = values[late]
    with pytest.raises(ValueError):
        pfdcp_post.held(waveform.Waveform(time=wave.time, values=values, names=wave.names), VDD)


def test_missing_held_chain_fails(tmp_path):
    wave = synthetic_held(ZEROS, step=10e-12)
    keep = [k for k, name in enumerate(wave.names) if "hi_early" not in name]
    write_wrdata(tmp_path / "pfdcp_wave.txt", synthetic(step=5e-12))
    write_wave(tmp_path / "held_wave.txt", waveform.Waveform(
        time=wave.time, values=wave.values[keep], names=tuple(wave.names[k] for k in keep)))
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "offset_ps" not in done.stdout


def test_missing_held_file_fails(tmp_path):
    write_wrdata(tmp_path / "pfdcp_wave.txt", synthetic(step=5e-12))
    done = run_post(tmp_path)
    print(done.stderr)
    assert done.returncode == 1
    assert "held_wave.txt" in done.stderr


def one_level(wave, level):
    """Return the columns of one voltage's chains from a held wave."""
    keep = [k for k, name in enumerate(wave.names) if f"x{level}_" in name]
    return waveform.Waveform(time=wave.time, values=wave.values[keep], names=tuple(wave.names[k] for k in keep))


def test_held_zeros_from_one_wave_a_voltage():
    print("each voltage from its own run, the later runs shorter")
    waves = {level: one_level(synthetic_held(ZEROS, cycles=cycles), level)
             for level, cycles in zip(("lo", "mid", "hi"), (20, 18, 16))}
    zeros, cycles = pfdcp_post.held(waves, VDD)
    for level, expected in ZEROS.items():
        assert zeros[level] == pytest.approx(expected * 1e-12, abs=0.02e-12)
    assert cycles == 19


def test_held_voltage_missing_from_the_runs_fails():
    waves = {level: one_level(synthetic_held(ZEROS), level) for level in ("lo", "mid")}
    with pytest.raises(KeyError):
        pfdcp_post.held(waves, VDD)


def test_report_reads_one_file_a_voltage(tmp_path, capsys):
    zeros = {"lo": 2.0, "mid": -3.0, "hi": 1.0}
    write_wrdata(tmp_path / "pfdcp_wave.txt", synthetic(step=5e-12))
    paths = {}
    for level in ("lo", "mid", "hi"):
        paths[level] = tmp_path / f"held_{level}.txt"
        write_wave(paths[level], one_level(synthetic_held(zeros, step=10e-12), level))
    pfdcp_post.report(tmp_path / "pfdcp_wave.txt", paths, VDD)
    result = figures(capsys.readouterr().out)
    assert result["offset_ps"] == pytest.approx(-3.0, abs=0.02)
    assert result["offset_hi_ps"] == pytest.approx(1.0, abs=0.02)
