"""Fractional spur of the DTC pair"""

import math

import numpy as np
from scipy.optimize import minimize_scalar
from scipy.signal.windows import blackmanharris

FRACTION_BITS = 24
MODULUS = 1 << FRACTION_BITS
INTEGER_PART = 25
WORD_MIN = 25.472
WORD_MAX = 25.6
CODES = 256
CODE_CENTRE = 128
ERROR_BITS = 16
GAIN_BITS = 8

TRIM_SAMPLES = 1 << 16

# A tone is measured only if the record holds this many bins below it.
RESOLUTION_BINS = 8


def word_fraction(word):
    """Return the 24-bit fraction of a fractional word between 25 and 26."""
    word = float(word)
    if not math.isfinite(word):
        raise ValueError(f"fractional word {word} is not finite")
    fraction = round((word - INTEGER_PART) * MODULUS)
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fractional word {word} is outside 25 to 26")
    return fraction


def mash11_residues(fraction, count):
    """Run MASH1-1 from a cleared state on a 24-bit fraction.

    Returns the divide ratios (24 to 27) and the second residue r2 as
    24-bit integers.
    """
    fraction = int(fraction)
    count = int(count)
    if not 0 <= fraction < MODULUS:
        raise ValueError(f"fraction {fraction} is not a 24-bit value")
    if count < 2:
        raise ValueError("MASH1-1 needs at least two cycles")

    # Accumulate both stages in integers, exactly
    step = np.arange(1, count + 1, dtype=np.int64)
    first = step * fraction
    residue1 = first % MODULUS
    carry1 = first // MODULUS - (first - fraction) // MODULUS

    second = np.cumsum(residue1)
    residue2 = second % MODULUS
    second_before = np.concatenate(([0], second[:-1]))
    carry2 = second // MODULUS - second_before // MODULUS

    # Differentiate the second carry
    carry2_before = np.concatenate(([0], carry2[:-1]))
    ratios = INTEGER_PART + carry1 + carry2 - carry2_before
    return ratios, residue2


def mash11(fraction, count):
    """Run MASH1-1 from a cleared state on a 24-bit fraction.

    Returns the divide ratios (24 to 27) and the divider edge error
    E[n] = r2[n-1] - r2[n] in VCO periods, which is positive when the
    divider edge comes late.
    """
    ratios, residue2 = mash11_residues(fraction, count)
    residue2_before = np.concatenate(([0], residue2[:-1]))
    return ratios, (residue2_before - residue2) / MODULUS


def check_delay_table(differential_delay_s):
    """Return the DTC pair table as an array, raising if it is unusable."""
    table = np.asarray(differential_delay_s, dtype=float)
    if table.shape != (CODES,):
        raise ValueError(f"delay table has shape {table.shape}, expected ({CODES},)")
    if not np.all(np.isfinite(table)):
        raise ValueError("delay table holds NaN or infinite values")
    steps = np.diff(table)
    if not np.all(steps > 0):
        worst = int(np.argmin(steps))
        raise ValueError(
            f"delay table is not increasing at code {worst} to {worst + 1} "
            f"({steps[worst] * 1e12:.3f} ps step)")
    return table


def trim_gain(table, error, period_s):
    """Return the code gain g that best fits the table to E times Tvco.

    The table is interpolated between codes and the offset is left free,
    which is where the LMS settles.
    """
    codes = np.arange(CODES)
    needed = error * period_s
    slope = (table[-1] - table[0]) / (CODES - 1)
    nominal = period_s / slope

    def misfit(gain):
        actual = np.interp(CODE_CENTRE + gain * error, codes, table)
        return np.var(needed - actual)

    result = minimize_scalar(misfit, bounds=(0.5 * nominal, 2.0 * nominal),
                             method="bounded",
                             options={"xatol": 1e-7 * nominal})
    if not result.success:
        raise RuntimeError(f"gain trim did not converge: {result.message}")
    return float(result.x)


def dtc_codes(gain, residue2, fraction_bits=6):
    """Return the codes 128 + g*E in the logic's fixed-point arithmetic.

    E is taken with ERROR_BITS fraction bits from the top of r2, g with
    GAIN_BITS, and their product is floored to fraction_bits. First-order
    error feedback carries the fraction into the next code, and the code
    is clipped to 0 to 255 after the feedback loop.
    """
    fraction_bits = int(fraction_bits)
    if not 0 <= fraction_bits <= ERROR_BITS:
        raise ValueError(f"{fraction_bits} fraction bits, 0 to {ERROR_BITS} allowed")
    residue2 = np.asarray(residue2, dtype=np.int64) >> (FRACTION_BITS - ERROR_BITS)
    error = np.concatenate(([0], residue2[:-1])) - residue2
    gain = int(round(gain * (1 << GAIN_BITS)))

    scaled = (gain * error) >> (ERROR_BITS + GAIN_BITS - fraction_bits)
    total = np.cumsum((CODE_CENTRE << fraction_bits) + scaled)
    codes = np.diff(np.concatenate(([0], total >> fraction_bits)))
    return np.clip(codes, 0, CODES - 1)


def residual_time_error(differential_delay_s, f_vco_hz, word, count=1 << 15,
                        fraction_bits=6):
    """Return the PFD time error per reference cycle left by the DTC pair.

    Sign: positive when the divider edge reaches the PFD after the reference edge.
    The gain and offset are trimmed first, so the mean is zero.
    """
    table = check_delay_table(differential_delay_s)
    if not f_vco_hz > 0:
        raise ValueError(f"VCO frequency {f_vco_hz} is not positive")
    period = 1.0 / f_vco_hz

    _, residue2 = mash11_residues(word_fraction(word), count)
    error = (np.concatenate(([0], residue2[:-1])) - residue2) / MODULUS
    gain = trim_gain(table, error[:TRIM_SAMPLES], period)
    codes = dtc_codes(gain, residue2, fraction_bits)
    residual = error * period - table[codes]
    return residual - residual.mean()


def closed_loop_gain(f_hz, bandwidth_hz, damping=1 / math.sqrt(2)):
    """Return |H(f)| of a type II second-order loop crossing unity at bandwidth_hz."""
    if not bandwidth_hz > 0:
        raise ValueError(f"bandwidth {bandwidth_hz} is not positive")
    ratio = 2 * damping**2 + math.sqrt(4 * damping**4 + 1)
    natural = 2 * math.pi * bandwidth_hz / math.sqrt(ratio)
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    numerator = 2 * damping * natural * s + natural**2
    return np.abs(numerator / (s**2 + numerator))


def tone_amplitude(x, fs, f_tone):
    """Return the amplitude of a sinusoid at f_tone in the series x."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise ValueError("tone measurement needs a 1-D series of at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise ValueError("series holds NaN or infinite values")
    if not fs > 0:
        raise ValueError(f"sample rate {fs} is not positive")
    if np.ptp(x) == 0:
        raise ValueError("series is constant, so it holds no measurement")

    # Keep clear of the window main lobe at DC and Nyquist
    resolution = RESOLUTION_BINS * fs / x.size
    if not resolution <= f_tone <= fs / 2 - resolution:
        raise ValueError(
            f"tone at {f_tone:g} Hz is not resolved by {x.size} samples at {fs:g} Hz")

    window = blackmanharris(x.size, sym=False)
    phase = -2j * math.pi * f_tone / fs * np.arange(x.size)
    projection = np.sum(window * (x - x.mean()) * np.exp(phase))
    return 2 * abs(projection) / window.sum()


def tone_dbc(x, fs, f_tone, f_carrier_hz=None):
    """Return the level in dBc of a tone in a phase (rad) or time-error (s) series.

    Give f_carrier_hz when x is a time error, so that it is turned into
    phase at the carrier. A phase tone of amplitude phi is 20*log10(phi/2) dBc.
    """
    amplitude = tone_amplitude(x, fs, f_tone)
    if f_carrier_hz is not None:
        if not f_carrier_hz > 0:
            raise ValueError(f"carrier {f_carrier_hz} is not positive")
        amplitude *= 2 * math.pi * f_carrier_hz
    return 20 * math.log10(amplitude / 2)


def largest_tone_dbc(x, fs, tones_hz, f_carrier_hz=None, gains=None):
    """Return (level in dBc, frequency) of the largest of the listed tones.

    gains, if given, scales each tone (for example a loop response) before
    the comparison. Tones are screened on one FFT and the few within the
    window's scalloping loss of the largest are measured exactly.
    """
    tones = np.atleast_1d(np.asarray(tones_hz, dtype=float))
    if tones.size == 0:
        raise ValueError("no tone frequency given")
    if gains is None:
        gains = np.ones_like(tones)
    gains = np.atleast_1d(np.asarray(gains, dtype=float))
    if gains.shape != tones.shape or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("tone gains must be positive and one for each tone")

    # Check the series and the tone range
    x = np.asarray(x, dtype=float)
    tone_amplitude(x, fs, tones.min())
    tone_amplitude(x, fs, tones.max())

    # Screen every tone on the two nearest bins
    window = blackmanharris(x.size, sym=False)
    spectrum = np.abs(np.fft.rfft(window * (x - x.mean())))
    position = tones * x.size / fs
    below = np.floor(position).astype(int)
    estimate = np.maximum(spectrum[below], spectrum[below + 1]) * gains

    # Measure exactly those that the 0.83 dB scalloping loss could hide
    contenders = np.flatnonzero(estimate >= estimate.max() * 10 ** (-1.0 / 20))
    levels = [tone_dbc(x, fs, tones[i], f_carrier_hz) + 20 * math.log10(gains[i])
              for i in contenders]
    best = int(np.argmax(levels))
    return levels[best], float(tones[contenders[best]])


def fractional_tones(word, f_ref_hz, f_max_hz, harmonics=512):
    """Return the distinct offsets of the fractional spur harmonics below f_max_hz."""
    fraction = word_fraction(word)
    offsets = set()
    for k in range(1, harmonics + 1):
        folded = k * fraction % MODULUS
        folded = min(folded, MODULUS - folded)
        if 0 < folded * f_ref_hz / MODULUS < f_max_hz:
            offsets.add(folded)
    return [f * f_ref_hz / MODULUS for f in sorted(offsets)]


def fractional_spur_dbc(differential_delay_s, f_vco_hz, words, f_ref_hz=125e6,
                        bandwidth_hz=1.5e6, fraction_bits=6, harmonics=512,
                        samples=1 << 16, max_samples=1 << 18):
    """Return (worst_dbc, worst_word) of the in-band fractional spur over words.

    differential_delay_s[c] is the reference path delay at code c minus the
    divider path delay at code 255 - c, for the 256 codes. Each word runs
    MASH1-1, the gain and offset are trimmed, and the residual time error
    becomes output phase through a type II second-order closed loop. The
    fractional spur harmonics below 10 times the bandwidth are measured.
    Harmonics run to 512 so that the code rounding tones near g and 2g
    are included. The record is lengthened up to max_samples to resolve a
    tone close to the carrier. A tone closer than RESOLUTION_BINS bins of
    max_samples (about 4 kHz) is a slow phase drift and is not counted,
    and a word with no other tone in band adds nothing.
    """
    table = check_delay_table(differential_delay_s)
    words = np.atleast_1d(np.asarray(words, dtype=float))
    if words.size == 0:
        raise ValueError("no fractional word given")
    floor_hz = RESOLUTION_BINS * f_ref_hz / max_samples

    worst = (-math.inf, None)
    for word in words:
        tones = [f for f in fractional_tones(word, f_ref_hz, 10 * bandwidth_hz, harmonics)
                 if f >= floor_hz]
        if not tones:
            continue

        # Lengthen the record for the tone nearest the carrier
        count = samples
        while RESOLUTION_BINS * f_ref_hz / count > tones[0]:
            count *= 2

        residual = residual_time_error(table, f_vco_hz, word, count, fraction_bits)
        level, _ = largest_tone_dbc(residual, f_ref_hz, tones, f_vco_hz,
                                    closed_loop_gain(tones, bandwidth_hz))
        if level > worst[0]:
            worst = (level, float(word))

    if worst[1] is None:
        raise ValueError("no fractional spur harmonic falls in band for these words")
    return worst
