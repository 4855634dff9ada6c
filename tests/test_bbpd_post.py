"""Sign sampler trim post tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import bbpd_post  # noqa: E402

VDD = 1.2
PERIOD = 8e-9
START = 2e-9
EDGE = 20e-12
HIGH = 4e-9
UPDATE = 2.5e-9
CASES = ROOT / "tests/cases"


def sweep_codes(cycles=129):
    """Return the bench's code order: a warm-up edge, 64 up to 127, 0 up to 63, then 64."""
    return [64] + [(64 + cycle) % 128 for cycle in range(cycles)]


def linear_delays(step=0.5e-12, base=300e-12):
    """Return a table of delays rising by step a code."""
    return base + step * (np.arange(128) - 64)


def trace(spans, time):
    """Return trapezoid pulses, one for each (rise, fall) pair, on a time grid."""
    value = np.zeros_like(time)
    for rise, fall in spans:
        value += VDD * (np.clip((time - rise) / EDGE, 0, 1) - np.clip((time - fall) / EDGE, 0, 1))
    return value


def waveforms(table, codes=None, late_shift=0.0, repeat_shift=0.0, first_shift=0.0):
    """Return time, reference, delayed reference and trim lines as the deck leaves them."""
    codes = sweep_codes() if codes is None else codes
    starts = START + PERIOD * np.arange(len(codes))
    arrivals = starts + np.array([table[code] for code in codes]) + late_shift
    arrivals[-1] += repeat_shift
    arrivals[0] += first_shift
    corners = []
    for start, arrival in zip(starts, arrivals):
        corners += [start, start + EDGE, start + HIGH, start + HIGH + EDGE,
                    arrival, arrival + EDGE, arrival + HIGH, arrival + HIGH + EDGE,
                    start + UPDATE, start + UPDATE + EDGE]
    time = np.unique(np.concatenate([[0.0], corners, [starts[-1] + PERIOD]]))
    ref = trace([(start, start + HIGH) for start in starts], time)
    late = trace([(arrival, arrival + HIGH) for arrival in arrivals], time)

    # Each code holds from the update before its edge to the update after it
    bits = []
    for bit in range(6, -1, -1):
        level = np.zeros_like(time)
        for index, code in enumerate(codes):
            begin = 0.0 if index == 0 else starts[index - 1] + UPDATE
            end = starts[index] + UPDATE
            if (code >> bit) & 1:
                level = np.where((time >= begin) & (time < end), VDD, level)
        bits.append(level)
    return time, ref, late, bits


def figures_of(table, **options):
    """Run the whole measurement on synthetic waveforms."""
    time, ref, late, bits = waveforms(table, **options)
    codes, delays = bbpd_post.cycle_delays(time, ref, late, bits, VDD)
    measured, spread = bbpd_post.trim_table(codes[bbpd_post.WARM_UP:], delays[bbpd_post.WARM_UP:])
    return codes, measured, spread, bbpd_post.trim_figures(measured)


def test_linear_trim():
    table = linear_delays()
    codes, measured, spread, result = figures_of(table)
    print(f"linear trim: range {result['range'] * 1e12:.3f} ps, step {result['step'] * 1e12:.3f} ps")
    assert codes.tolist() == sweep_codes()
    assert np.allclose(measured, table, atol=1e-15)
    assert spread < 1e-15
    assert result["range"] == pytest.approx(31.5e-12, abs=1e-15)
    assert result["step"] == pytest.approx(0.5e-12, abs=1e-15)
    assert result["wrong"] == 0


def test_range_takes_smaller_side_in_both_orders():
    low_short = linear_delays()
    low_short[:64] = low_short[64] - 0.25e-12 * (64 - np.arange(64))
    high_short = linear_delays()
    high_short[65:] = high_short[64] + 0.25e-12 * np.arange(1, 64)
    print("short lower side, then short upper side")
    assert bbpd_post.trim_figures(low_short)["range"] == pytest.approx(16e-12, abs=1e-15)
    assert bbpd_post.trim_figures(high_short)["range"] == pytest.approx(15.75e-12, abs=1e-15)


def test_largest_step_found_in_both_orders():
    for code in (3, 120):
        table = linear_delays()
        table[code + 1:] += 0.9e-12
        result = bbpd_post.trim_figures(table)
        print(f"wide step above code {code}: {result['step'] * 1e12:.3f} ps at {result['step_code']}")
        assert result["step"] == pytest.approx(1.4e-12, abs=1e-15)
        assert result["step_code"] == code
        assert result["wrong"] == 0


def test_backward_steps_counted():
    table = linear_delays()
    table[40] += 1.2e-12
    table[90] -= 0.6e-12
    result = bbpd_post.trim_figures(table)
    print(f"two dips: {result['wrong']} wrong steps, largest {result['step'] * 1e12:.3f} ps")
    assert result["wrong"] == 2
    assert result["step"] == pytest.approx(1.7e-12, abs=1e-15)


def test_reversed_trim_fails_range_and_monotonicity():
    result = bbpd_post.trim_figures(linear_delays(step=-0.5e-12))
    print(f"reversed trim: range {result['range'] * 1e12:.3f} ps, {result['wrong']} wrong steps")
    assert result["range"] < 0
    assert result["wrong"] == 127


def test_codes_read_msb_first():
    table = linear_delays()
    time, ref, late, bits = waveforms(table)
    codes, _ = bbpd_post.cycle_delays(time, ref, late, bits[::-1], VDD)
    print(f"bits reversed read codes {codes[:4].tolist()}")
    assert codes[1] == 1
    assert codes[3] == 33


def test_missing_code_fails():
    codes = sweep_codes()
    codes[10] = codes[11]
    time, ref, late, bits = waveforms(linear_delays(), codes=codes)
    found, delays = bbpd_post.cycle_delays(time, ref, late, bits, VDD)
    print("code 74 left out")
    with pytest.raises(ValueError, match="never measured"):
        bbpd_post.trim_table(found, delays)


def test_repeat_that_disagrees_fails():
    print("code 64 read 0.2 ps later at the end of the sweep")
    with pytest.raises(ValueError, match="repeated codes"):
        figures_of(linear_delays(), repeat_shift=0.2e-12)
    _, _, spread, _ = figures_of(linear_delays(), repeat_shift=0.1e-12)
    assert spread == pytest.approx(0.1e-12, abs=1e-15)


def test_warm_up_edge_left_out():
    time, ref, late, bits = waveforms(linear_delays(), first_shift=0.3e-9)
    codes, delays = bbpd_post.cycle_delays(time, ref, late, bits, VDD)
    print(f"warm-up edge {delays[0] * 1e12:.1f} ps against {delays[1] * 1e12:.1f} ps")
    table, spread = bbpd_post.trim_table(codes[bbpd_post.WARM_UP:], delays[bbpd_post.WARM_UP:])
    assert delays[0] == pytest.approx(delays[1] + 0.3e-9, abs=1e-14)
    assert spread < 1e-15


def test_missing_or_late_edge_fails():
    time, ref, late, bits = waveforms(linear_delays())
    late = np.where(time > 100e-9, 0.0, late)
    print("delayed edges stop after 100 ns")
    with pytest.raises(ValueError, match="delayed edges"):
        bbpd_post.cycle_delays(time, ref, late, bits, VDD)
    time, ref, late, bits = waveforms(linear_delays(), late_shift=PERIOD)
    print("delayed edges a period late")
    with pytest.raises(ValueError, match="delayed edges"):
        bbpd_post.cycle_delays(time, ref, late, bits, VDD)


def test_bit_between_levels_fails():
    time, ref, late, bits = waveforms(linear_delays())
    bits[3] = np.full_like(time, VDD / 2)
    print("one trim line held at mid-rail")
    with pytest.raises(ValueError, match="between levels"):
        bbpd_post.cycle_delays(time, ref, late, bits, VDD)


def test_nan_table_fails():
    table = linear_delays()
    table[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        bbpd_post.trim_figures(table)


def run_post(folder):
    """Run the post script on a run folder and return its result."""
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(VDD), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches/bbpd_post.py")], env=env,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    time, ref, late, bits = waveforms(linear_delays(step=0.7e-12))
    names = ["v(ref)", "v(xdut.ref_late)"] + bbpd_post.TRIM
    rows = np.column_stack([time, ref, late] + bits)
    header = " ".join(["time"] + names)
    np.savetxt(tmp_path / "bbpd_trim.txt", rows, header=header, comments="", fmt="%.9e")
    result = run_post(tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "trim_range_ps = 44.100" in result.stdout
    assert "trim_step_ps = 0.7000" in result.stdout
    assert "trim_wrong_steps = 0" in result.stdout
    assert (tmp_path / "bbpd_trim.csv").is_file()


@pytest.mark.parametrize("case", ["missing", "wrdata_text.txt", "wrdata_ragged.txt"])
def test_script_fails_on_bad_input(tmp_path, case):
    if case != "missing":
        (tmp_path / "bbpd_trim.txt").write_text((CASES / case).read_text())
    result = run_post(tmp_path)
    print(f"{case}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert "trim_range_ps" not in result.stdout
