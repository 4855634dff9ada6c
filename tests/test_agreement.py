"""Model agreement tests"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from spreadclock import waveform
from spreadclock.agreement import pair_table, step_error_pct, word_line

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import loop_agreement  # noqa: E402

PS = 1e-12


def test_equal_responses_agree_exactly():
    response = np.array([320, 150, -80, -170, -60, -12]) * PS
    assert step_error_pct(response, response.copy()) == 0.0


def test_one_cycle_off_gives_its_share_of_the_peak():
    transistor = np.array([300, 120, -150, -90, -20]) * PS
    model = transistor.copy()
    model[3] += 45 * PS
    figure = step_error_pct(model, transistor)
    print(f"45 ps off at one cycle of a 300 ps response gives {figure:.3f} %")
    assert figure == pytest.approx(15.0, rel=1e-9)


def test_the_denominator_is_the_transistor_peak_in_both_orders():
    first = np.array([300, -120, 40]) * PS
    second = np.array([240, -150, 40]) * PS
    forward, backward = step_error_pct(second, first), step_error_pct(first, second)
    print(f"model 240 ps peak against transistors 300 ps: {forward:.2f} %; swapped: {backward:.2f} %")
    assert forward == pytest.approx(20.0, rel=1e-9)
    assert backward == pytest.approx(25.0, rel=1e-9)


def test_a_response_of_the_wrong_sign_is_twice_its_peak():
    transistor = np.array([320, 100, -140, -30]) * PS
    assert step_error_pct(-transistor, transistor) == pytest.approx(200.0, rel=1e-9)


@pytest.mark.parametrize("model, transistor", [
    ([1, 2, 3], [1, 2]),
    ([1, math.nan, 3], [1, 2, 3]),
    ([1, 2, 3], [1, math.inf, 3]),
    ([], []),
    (["a", "b"], [1, 2]),
    ([[1, 2], [3, 4]], [[1, 2], [3, 4]]),
    ([0, 0, 0], [0, 0, 0]),
    (None, [1, 2]),
], ids=["lengths", "nan", "infinite", "empty", "text", "two-d", "zero", "none"])
def test_garbled_responses_fail(model, transistor):
    with pytest.raises(ValueError):
        step_error_pct(model, transistor)


def test_pair_table_keeps_a_linear_skew():
    codes = [32, 80, 128, 176, 224]
    step, offset = 6.0 * PS, 3.5 * PS
    table = pair_table(codes, [offset + step * (code - 128) for code in codes])
    every = np.arange(256)
    print(f"pair step {np.mean(np.diff(table)) / PS:.4f} ps a code, span {np.ptp(table) / PS:.1f} ps")
    assert table == pytest.approx(step * every, abs=1e-18)


def test_pair_table_follows_the_measured_codes_and_extends_the_ends():
    codes = [32, 80, 128, 176, 224]
    skews = np.array([-600, -290, 0, 300, 620]) * PS
    table = pair_table(codes, skews)

    # Check the measured codes, a point between them, then the end segments
    assert table[list(codes)] - table[128] == pytest.approx(skews, abs=1e-18)
    assert table[104] - table[128] == pytest.approx(-145 * PS, rel=1e-9)
    assert table[0] == 0.0
    assert table[1] - table[0] == pytest.approx(310 * PS / 48, rel=1e-9)
    assert table[255] - table[254] == pytest.approx(320 * PS / 48, rel=1e-9)


def test_pair_table_keeps_an_even_bow():
    codes = [32, 80, 128, 176, 224]
    bow = 4 * PS
    skews = [6 * PS * (code - 128) + bow * ((code - 128) / 96) ** 2 for code in codes]
    table = pair_table(codes, skews)
    even = 0.5 * (table[32] + table[224]) - table[128]
    print(f"even part at codes 32 and 224: {even / PS:.3f} ps against {bow / PS:.3f} ps")
    assert even == pytest.approx(bow, rel=1e-9)


@pytest.mark.parametrize("codes, skews", [
    ([32], [0.0]),
    ([80, 32, 128], [0.0, 1e-12, 2e-12]),
    ([32, 80, 128], [0.0, math.nan, 2e-12]),
    ([32, 80], [0.0, 1e-12, 2e-12]),
], ids=["one", "unsorted", "nan", "shapes"])
def test_garbled_pair_fails(codes, skews):
    with pytest.raises(ValueError):
        pair_table(codes, skews)


def test_word_line_on_one_segment_is_its_local_slope():
    voltages = [0.3, 0.6, 0.9]
    frequencies = [3.16e9, 3.19e9, 3.226e9]
    voltage, frequency, slope = word_line(voltages, frequencies, 25.568, 25.6, 125e6)
    print(f"line {slope / 1e6:.1f} MHz/V through {frequency / 1e9:.4f} GHz at {voltage:.4f} V")
    assert slope == pytest.approx(0.036e9 / 0.3, rel=1e-9)
    assert frequency == pytest.approx(3.2e9)
    assert voltage == pytest.approx(0.6 + 0.01e9 / slope, rel=1e-9)


def test_word_line_across_a_breakpoint_passes_both_words():
    voltages = [0.3, 0.6, 0.9]
    frequencies = [3.17e9, 3.1975e9, 3.225e9 + 0.0125e9]
    voltage, frequency, slope = word_line(voltages, frequencies, 25.568, 25.6, 125e6)
    low = np.interp(3.196e9, frequencies, voltages)
    assert slope == pytest.approx(4e6 / (voltage - low), rel=1e-9)
    assert low < 0.6 < voltage


@pytest.mark.parametrize("words", [(25.6, 25.568), (25.2, 25.6), (25.6, 26.0)], ids=["order", "low", "high"])
def test_word_line_refuses_words_off_the_curve_or_swapped(words):
    with pytest.raises(ValueError):
        word_line([0.3, 0.6, 0.9], [3.16e9, 3.19e9, 3.226e9], *words, 125e6)


def synthetic_settling(errors, ratios, codes, vdd=1.2):
    """Return settling.txt-like traces with each cycle's p and code set 2.5 ns after its divider edge."""
    step = 5e-12
    time = np.arange(0, loop.RELEASE + (len(errors) + 1.5) * loop.T_REF, step)
    ref_edges = loop.RELEASE + 0.6e-9 + np.arange(-1, len(errors)) * loop.T_REF
    div_edges = ref_edges + np.concatenate([[0.0], errors])
    values = np.zeros((16, time.size))
    for column, edges_at in ((0, ref_edges), (1, div_edges)):
        for edge in edges_at:
            values[column] += vdd * (np.clip((time - edge) / 50e-12 + 0.5, 0, 1)
                                     - np.clip((time - edge - 2e-9) / 50e-12 + 0.5, 0, 1))
    values[2] = 0.75

    # Set cycle k's ratio and code at the fall after divider edge k - 1
    for k in range(len(errors)):
        after = time >= div_edges[k] + 2.5e-9
        for bit in range(4):
            values[4 + bit, after] = vdd * ((ratios[k] - 16) >> (3 - bit) & 1)
        for bit in range(8):
            values[8 + bit, after] = vdd * (codes[k] >> (7 - bit) & 1)
    return waveform.Waveform(time=time, values=values)


def test_settling_response_reads_each_cycle_ratio_and_code():
    errors = np.array([320, -150, 200, -300, 40]) * PS
    ratios = [26, 24, 27, 25, 26]
    codes = [159, 76, 201, 93, 128]
    response = loop.settling_response(synthetic_settling(errors, ratios, codes), 1.2)
    print(f"read ratios {response['ratios'].tolist()}, codes {response['codes'].tolist()}")
    assert response["errors"] == pytest.approx(errors, abs=0.05 * PS)
    assert response["ratios"].tolist() == ratios
    assert response["codes"].tolist() == codes


def test_settling_response_fails_on_a_lost_edge():
    errors = np.array([320, -150, 200]) * PS
    data = synthetic_settling(errors, [26, 25, 26], [128, 100, 150])
    lost = np.abs(data.time - (loop.RELEASE + 0.6e-9 + loop.T_REF + 0.75e-9)) < 1.75e-9
    data.values[1, lost] = 0.0
    with pytest.raises(SystemExit):
        loop.settling_response(data, 1.2)


def model_inputs():
    fit = {"band": 16, "voltages": [0.3, 0.6, 0.9],
           "frequencies": [3.1617e9, 3.1867e9, 3.2126e9], "high_cycles": 8,
           "delays": {24: 266.7e-12, 25: 266.0e-12, 26: 267.4e-12, 27: 266.7e-12}}
    dtc = {"codes": [32, 80, 128, 176, 224], "skew": [-575.4e-12, -284.1e-12, 3.5e-12, 291.2e-12, 582.6e-12]}
    pump = {"up": 302.3e-6, "down": 302.3e-6, "r1": 9.97e3, "c1": 37.96e-12, "c2": 3.22e-12}
    case = dict(loop.SETTLING_CASE)
    return fit, dtc, pump, case


def test_model_parameters_take_the_measured_figures():
    fit, dtc, pump, case = model_inputs()
    parameters = loop.model_parameters(1.2, fit, dtc, pump, case)
    assert parameters.icp == pytest.approx(302.3e-6)
    assert parameters.pump_mismatch == 0.0
    assert parameters.kvco[16] == pytest.approx(25.9e6 / 0.3, rel=1e-9)
    assert parameters.divider_delay == pytest.approx(266.7e-12, rel=1e-3)
    assert parameters.band_frequency[16] == pytest.approx(3.2e9)


def test_model_run_fails_on_a_garbled_ratio():
    fit, dtc, pump, case = model_inputs()
    parameters = loop.model_parameters(1.2, fit, dtc, pump, case)
    response = {"ref": np.array([24.6e-9, 32.6e-9]), "errors": np.array([320e-12, 300e-12]),
                "ratios": np.array([26, 40]), "codes": np.array([159, 150])}
    with pytest.raises(SystemExit):
        loop.model_run(parameters, 16, 0.754, response)


def test_recorded_run_without_its_settling_file_fails(tmp_path):
    (tmp_path / "header.spice").write_text(".param vdd=1.2\n")
    with pytest.raises(SystemExit):
        loop_agreement.recorded_inputs(tmp_path)
