"""Fractional spur tests"""

import math

import numpy as np
import pytest

from spreadclock import spur

F_VCO = 3.2e9
PERIOD = 1 / F_VCO
F_REF = 125e6
CODES = np.arange(256)

# Nominal code gain of the test tables, in codes per VCO period
GAIN = 100.0
STEP = PERIOD / GAIN
LINEAR = STEP * (CODES - 128)

# A small fraction keeps r2 well mixed, which the closed form assumes
SLOW_WORD = 25.0004123

# Quadratic and cubic errors of 2 ps peak at 3.2 GHz, from the periodic
# nonlinearity noise closed forms in "High-Performance Frequency Synthesizer
# Circuits and Local Oscillator Distribution for Radar and Millimeter-Wave
# Communication Architectures", section 5.3: harmonic n of the time error
# has amplitude A/(pi^2 n^2) for a quadratic error and
# sqrt(27/4) 3 A/(pi^3 n^3) for a cubic one.
PEAK = 2e-12
QUADRATIC_DBC = {1: -53.82, 2: -65.86, 3: -72.90}
CUBIC_DBC = {1: -45.93, 2: -63.99, 3: -74.55}


def quadratic_table(peak=PEAK):
    u = (CODES - 128) / GAIN
    return LINEAR + peak * (1 - u**2)


def cubic_table(peak=PEAK):
    # Carry u^3 - 0.4u, the part of u^3 that the gain trim leaves alone, so
    # the trimmed gain stays at GAIN. The linear part makes no tone.
    u = (CODES - 128) / GAIN
    return LINEAR + peak * math.sqrt(27 / 4) * (u**3 - 0.4 * u)


def harmonic_offset(word, n):
    alpha = spur.word_fraction(word) / spur.MODULUS
    return abs(n * alpha - round(n * alpha)) * F_REF


def phase_dbc(amplitude_s):
    return 20 * math.log10(2 * math.pi * F_VCO * amplitude_s / 2)


def test_closed_form_figures():
    for n, level in QUADRATIC_DBC.items():
        assert phase_dbc(PEAK / (math.pi**2 * n**2)) == pytest.approx(level, abs=0.01)
    for n, level in CUBIC_DBC.items():
        amplitude = math.sqrt(27 / 4) * 3 * PEAK / (math.pi**3 * n**3)
        assert phase_dbc(amplitude) == pytest.approx(level, abs=0.01)


def test_mash11_ratios_and_error():
    word = 25.5371
    fraction = spur.word_fraction(word)
    ratios, error = spur.mash11(fraction, 20000)
    print(f"ratios {sorted(set(ratios.tolist()))}, E from {error.min():.3f} to {error.max():.3f}")

    assert set(ratios.tolist()) == {24, 25, 26, 27}
    assert np.all(np.abs(error) < 1)

    # Accumulated ratio excess is the divider edge error
    excess = np.cumsum(ratios - spur.INTEGER_PART - fraction / spur.MODULUS)
    assert np.allclose(excess, error, atol=1e-9)


def test_mash11_rejects_bad_input():
    with pytest.raises(ValueError):
        spur.mash11(1 << 24, 100)
    with pytest.raises(ValueError):
        spur.mash11(-1, 100)
    with pytest.raises(ValueError):
        spur.word_fraction(26.0)
    with pytest.raises(ValueError):
        spur.word_fraction(float("nan"))


def test_residual_sign():
    # Extra delay in the reference path makes the divider edge early at the PFD.
    # The bow is made large against the rounding noise of one code.
    residual = spur.residual_time_error(quadratic_table(30e-12), F_VCO, SLOW_WORD, 1 << 14)
    _, error = spur.mash11(spur.word_fraction(SLOW_WORD), 1 << 14)
    correlation = np.corrcoef(residual, error**2)[0, 1]
    print(f"residual against E^2: correlation {correlation:.3f}")
    assert correlation > 0.95
    assert abs(residual.mean()) < 1e-18


@pytest.mark.parametrize("n", [1, 2, 3])
def test_quadratic_harmonics(n):
    residual = spur.residual_time_error(quadratic_table(), F_VCO, SLOW_WORD, 1 << 17)
    level = spur.tone_dbc(residual, F_REF, harmonic_offset(SLOW_WORD, n), F_VCO)
    print(f"quadratic harmonic {n}: {level:.2f} dBc, closed form {QUADRATIC_DBC[n]} dBc")
    assert level == pytest.approx(QUADRATIC_DBC[n], abs=0.3)


@pytest.mark.parametrize("n", [1, 2, 3])
def test_cubic_harmonics(n):
    residual = spur.residual_time_error(cubic_table(), F_VCO, SLOW_WORD, 1 << 17)
    level = spur.tone_dbc(residual, F_REF, harmonic_offset(SLOW_WORD, n), F_VCO)
    print(f"cubic harmonic {n}: {level:.2f} dBc, closed form {CUBIC_DBC[n]} dBc")
    assert level == pytest.approx(CUBIC_DBC[n], abs=0.3)


def test_quadratic_worst_spur():
    worst, word = spur.fractional_spur_dbc(quadratic_table(), F_VCO, [SLOW_WORD])
    print(f"quadratic worst spur {worst:.2f} dBc at {word}")
    assert word == SLOW_WORD
    assert worst == pytest.approx(QUADRATIC_DBC[1], abs=0.3)


def test_second_harmonic_in_band_near_half():
    # At a word just above 25.5 only the even harmonics fall in band
    word = 25.5002137
    worst, _ = spur.fractional_spur_dbc(quadratic_table(), F_VCO, [word])
    print(f"word {word}: worst spur {worst:.2f} dBc")
    assert worst == pytest.approx(QUADRATIC_DBC[2], abs=0.5)


def test_fractional_tones_fold_and_stop_at_the_band_edge():
    word = 25.4813
    tones = spur.fractional_tones(word, F_REF, 15e6, harmonics=4)
    print(f"word {word}: tones {[round(f / 1e6, 4) for f in tones]} MHz")
    assert tones == pytest.approx([harmonic_offset(word, 2), harmonic_offset(word, 4)], rel=1e-9)
    assert tones[0] == pytest.approx(4.675e6, rel=1e-4)
    assert spur.fractional_tones(word, F_REF, 5e6, harmonics=4) == pytest.approx([tones[0]])


def test_loop_attenuates_a_tone_above_the_bandwidth():
    # With a 0.5 MHz loop the fundamental at 3.77 MHz is still the worst tone
    word = 25.0301234
    bandwidth = 0.5e6
    worst, _ = spur.fractional_spur_dbc(quadratic_table(), F_VCO, [word], bandwidth_hz=bandwidth)
    attenuation = 20 * math.log10(spur.closed_loop_gain(harmonic_offset(word, 1), bandwidth))
    print(f"word {word}: worst {worst:.2f} dBc, loop attenuation {attenuation:.2f} dB")
    assert attenuation < -10
    assert worst == pytest.approx(QUADRATIC_DBC[1] + attenuation, abs=0.3)


def test_worst_word_in_both_orders():
    loud, quiet = 25.5002137, 25.6001
    first = spur.fractional_spur_dbc(quadratic_table(), F_VCO, [loud, quiet])
    second = spur.fractional_spur_dbc(quadratic_table(), F_VCO, [quiet, loud])
    alone = spur.fractional_spur_dbc(quadratic_table(), F_VCO, [quiet])
    print(f"worst {first[0]:.2f} dBc at {first[1]}, quiet word alone {alone[0]:.2f} dBc")
    assert first == second
    assert first[1] == loud
    assert alone[0] < first[0] - 6


def test_ideal_table_has_no_spur():
    words = np.linspace(spur.WORD_MIN, spur.WORD_MAX, 9)
    worst, word = spur.fractional_spur_dbc(LINEAR, F_VCO, words)
    print(f"linear table: worst {worst:.1f} dBc at {word}")
    assert worst < -60


def test_rounding_tone_without_error_feedback():
    # A gain with a fraction and no error feedback leave a sawtooth tone in band
    table = PERIOD / 97.3 * (CODES - 128)
    words = np.linspace(spur.WORD_MIN, spur.WORD_MAX, 9)
    plain, _ = spur.fractional_spur_dbc(table, F_VCO, words, fraction_bits=0)
    shaped, _ = spur.fractional_spur_dbc(table, F_VCO, words, fraction_bits=6)
    print(f"rounding tone {plain:.1f} dBc truncated, {shaped:.1f} dBc with error feedback")
    assert plain > -50
    assert shaped < -60


@pytest.mark.parametrize("garble", ["short", "long", "nan", "non-monotonic", "reversed"])
def test_garbled_table_raises(garble):
    table = quadratic_table()
    if garble == "short":
        table = table[:-1]
    elif garble == "long":
        table = np.append(table, table[-1] + STEP)
    elif garble == "nan":
        table[77] = np.nan
    elif garble == "non-monotonic":
        table[140] = table[138]
    else:
        table = table[::-1]
    with pytest.raises(ValueError):
        spur.fractional_spur_dbc(table, F_VCO, [25.5002137])


def test_no_word_in_band_raises():
    with pytest.raises(ValueError):
        spur.fractional_spur_dbc(LINEAR, F_VCO, [])
    with pytest.raises(ValueError):
        spur.fractional_spur_dbc(LINEAR, F_VCO, [25.5])


def synthetic_phase(levels_dbc, tones_hz, count=1 << 14, seed=7):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    phase = 1e-4 * rng.standard_normal(count)
    for level, f in zip(levels_dbc, tones_hz):
        amplitude = 2 * 10 ** (level / 20)
        phase += amplitude * np.cos(2 * math.pi * f / F_REF * n + 0.3)
    return phase


def test_synthetic_tone_level():
    f_tone = 1.2345e6
    phase = synthetic_phase([-40.0], [f_tone])
    level = spur.tone_dbc(phase, F_REF, f_tone)
    print(f"synthetic -40 dBc tone measured at {level:.3f} dBc")
    assert level == pytest.approx(-40.0, abs=0.5)

    # The same tone given as time error at the carrier
    level = spur.tone_dbc(phase / (2 * math.pi * F_VCO), F_REF, f_tone, F_VCO)
    assert level == pytest.approx(-40.0, abs=0.5)


def test_two_tones_in_both_orders():
    low, high = 0.73e6, 2.91e6
    for levels in ([-40.0, -46.0], [-46.0, -40.0]):
        phase = synthetic_phase(levels, [low, high])
        expected = low if levels[0] > levels[1] else high
        for order in ([low, high], [high, low]):
            level, f = spur.largest_tone_dbc(phase, F_REF, order)
            print(f"tones {levels} dBc, order {order}: {level:.2f} dBc at {f:g} Hz")
            assert f == expected
            assert level == pytest.approx(-40.0, abs=0.5)


def test_close_tones_in_both_orders():
    # Both tones lie within the screening margin, so both are measured exactly
    low, high = 0.73e6, 2.91e6
    for levels in ([-40.0, -40.6], [-40.6, -40.0]):
        phase = synthetic_phase(levels, [low, high])
        expected = low if levels[0] > levels[1] else high
        for order in ([low, high], [high, low]):
            level, f = spur.largest_tone_dbc(phase, F_REF, order)
            assert f == expected
            assert level == pytest.approx(-40.0, abs=0.2)


def test_tone_between_bins_is_not_lost():
    # The louder tone sits midway between bins, where the window loses 0.83 dB
    bin_hz = F_REF / (1 << 14)
    between, on_bin = 100.5 * bin_hz, 300 * bin_hz
    phase = synthetic_phase([-40.0, -40.5], [between, on_bin])
    for order in ([between, on_bin], [on_bin, between]):
        level, f = spur.largest_tone_dbc(phase, F_REF, order)
        assert f == between
        assert level == pytest.approx(-40.0, abs=0.1)


def test_tone_gain_changes_the_pick():
    low, high = 0.73e6, 2.91e6
    phase = synthetic_phase([-40.0, -46.0], [low, high])
    level, f = spur.largest_tone_dbc(phase, F_REF, [low, high], gains=[0.25, 1.0])
    assert f == high
    assert level == pytest.approx(-46.0, abs=0.5)


@pytest.mark.parametrize("garble", ["nan", "constant", "short", "dc", "nyquist"])
def test_garbled_series_raises(garble):
    phase = synthetic_phase([-40.0], [1e6])
    f_tone = 1e6
    if garble == "nan":
        phase[100] = np.nan
    elif garble == "constant":
        phase = np.zeros_like(phase)
    elif garble == "short":
        phase = phase[:10]
    elif garble == "dc":
        f_tone = 100.0
    else:
        f_tone = F_REF / 2
    with pytest.raises(ValueError):
        spur.tone_dbc(phase, F_REF, f_tone)


def test_closed_loop_gain():
    # Unity open-loop gain with 65.5 degrees of margin gives |H| = 1/(2 sin(PM/2))
    assert spur.closed_loop_gain(1e3, 1.5e6) == pytest.approx(1.0, abs=1e-4)
    assert spur.closed_loop_gain(1.5e6, 1.5e6) == pytest.approx(0.924, abs=0.002)
    assert spur.closed_loop_gain(150e6, 1.5e6) < 0.03
    with pytest.raises(ValueError):
        spur.closed_loop_gain(1e6, 0.0)


def recursive_codes(gain_code, residue2, fraction_bits):
    # Plain loop in the form of the logic's register transfer
    codes, carried, before = [], 0, 0
    for r2 in residue2.tolist():
        error = (before >> 8) - (r2 >> 8)
        before = r2
        level = (128 << fraction_bits) + ((gain_code * error) >> (24 - fraction_bits)) + carried
        codes.append(min(max(level >> fraction_bits, 0), 255))
        carried = level & ((1 << fraction_bits) - 1)
    return np.array(codes)


@pytest.mark.parametrize("fraction_bits", [6, 8])
def test_codes_match_a_plain_error_feedback_loop(fraction_bits):
    _, residue2 = spur.mash11_residues(spur.word_fraction(25.5371), 3000)
    gain = 113.37
    codes = spur.dtc_codes(gain, residue2, fraction_bits)
    expected = recursive_codes(round(gain * 256), residue2, fraction_bits)
    print(f"{fraction_bits} fraction bits: codes {codes.min()} to {codes.max()}")
    assert np.array_equal(codes, expected)
    assert codes.min() < 30 and codes.max() > 226


def test_codes_clip_at_both_ends():
    _, residue2 = spur.mash11_residues(spur.word_fraction(25.5371), 3000)
    codes = spur.dtc_codes(200.0, residue2)
    assert codes.min() == 0 and codes.max() == 255
    assert np.array_equal(codes, recursive_codes(200 * 256, residue2, 6))
