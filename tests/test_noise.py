"""Phase noise and jitter estimate tests"""

import math

import numpy as np
import pytest

from spreadclock import noise
from spreadclock.loop import Loop

PERIOD = 1 / 3.2e9


def kicked_record(sensitivity, charge, count=20, spacing=9, start=8):
    """Return rising crossings of an oscillator kicked at evenly spread times, the kick times,
    and each kick's true phase and shift."""
    kicks = np.array([(start + index * spacing + index / count) * PERIOD for index in range(count)])
    crossings = np.arange(start + count * spacing + 8) * PERIOD
    phases, shifts = [], []
    advance = 0.0
    for kick in kicks:
        phase = (2 * math.pi * kick / PERIOD + advance) % (2 * math.pi)
        shift = float(sensitivity(phase)) * charge
        crossings[crossings > kick] -= shift / (2 * math.pi) * PERIOD
        advance += shift
        phases.append(phase)
        shifts.append(shift)
    return crossings, kicks, np.array(phases), np.array(shifts)


def sine_sensitivity(amplitude, offset, dc=0.0):
    return lambda phase: dc + amplitude * np.sin(np.asarray(phase) + offset)


def test_sensitivity_from_kicks_both_signs():
    charge = 1e-14
    truth = sine_sensitivity(2e12, 0.4, dc=1.5e11)
    crossings, kicks, phases, shifts = kicked_record(truth, charge)
    measured_phases, measured = noise.kick_shifts(crossings, kicks)
    print(f"kick shifts {measured.min() * 1e3:+.3f} to {measured.max() * 1e3:+.3f} mrad")
    assert measured == pytest.approx(shifts, rel=1e-6, abs=1e-9)
    assert np.angle(np.exp(1j * (measured_phases - phases))) == pytest.approx(np.zeros(20), abs=1e-6)
    fit = noise.fit_sensitivity(measured_phases, measured, charge)
    grid = np.linspace(0, 2 * math.pi, 50)
    assert fit(grid) == pytest.approx(truth(grid), rel=1e-4, abs=1e6)
    assert fit.dc == pytest.approx(1.5e11, rel=1e-4)
    assert fit.rms() == pytest.approx(math.sqrt(1.5e11**2 + 2e12**2 / 2), rel=1e-4)

    # Edges that come later are a negative shift
    flipped = sine_sensitivity(-2e12, 0.4, dc=-1.5e11)
    crossings, kicks, _, _ = kicked_record(flipped, charge)
    measured_phases, measured = noise.kick_shifts(crossings, kicks)
    negative = noise.fit_sensitivity(measured_phases, measured, charge)
    assert negative(grid) == pytest.approx(-truth(grid), rel=1e-4, abs=1e6)


def test_kick_during_a_crossing():
    # The crossing inside the kick is moved by it, so it counts after the kick
    charge, width = 1e-14, 8e-12
    truth = sine_sensitivity(2e12, 0.4, dc=1.5e11)
    for offset in (-0.1e-12, 0.1e-12, 3e-12):
        kicks = np.array([10 * PERIOD + offset, 19.5 * PERIOD])
        crossings = np.arange(30) * PERIOD
        phase = (2 * math.pi * offset / PERIOD) % (2 * math.pi)
        shift = float(truth(phase)) * charge
        crossings[crossings > kicks[0] - width / 2] -= shift / (2 * math.pi) * PERIOD
        phases, shifts = noise.kick_shifts(crossings, kicks, 2, 4, 3, width=width)
        assert np.angle(np.exp(1j * (phases[0] - phase))) == pytest.approx(0.0, abs=1e-6)
        assert shifts[0] == pytest.approx(shift, rel=1e-6)


def test_kicks_too_close_or_without_crossings_fail():
    crossings, kicks, _, _ = kicked_record(sine_sensitivity(1e12, 0.0), 1e-14)
    with pytest.raises(ValueError, match="before kick"):
        noise.kick_shifts(crossings, np.array([kicks[0], kicks[0] + 3 * PERIOD]))
    with pytest.raises(ValueError, match="lacks crossings"):
        noise.kick_shifts(crossings, np.array([crossings[-2]]))
    with pytest.raises(ValueError, match="lacks crossings"):
        noise.kick_shifts(crossings, np.array([0.5 * PERIOD]))


def test_flat_phase_noise_integrates_to_known_jitter():
    frequency = np.geomspace(1e3, 1e9, 200)
    flat = np.full(frequency.size, 2e-12)
    assert noise.single_sideband_dbc(flat[0]) == pytest.approx(-120.0)
    jitter = noise.integrated_jitter(frequency, flat, 3.2e9)
    expected = math.sqrt(2e-12 * (6e7 - 1e4)) / (2 * math.pi * 3.2e9)
    print(f"-120 dBc/Hz from 10 kHz to 60 MHz at 3.2 GHz: {jitter * 1e15:.2f} fs")
    assert jitter == pytest.approx(expected, rel=1e-6)
    assert jitter == pytest.approx(544.8e-15, rel=1e-3)


def test_falling_phase_noise_integrates_exactly():
    frequency = np.geomspace(1e3, 1e9, 200)
    density = 1e-1 / frequency**2
    jitter = noise.integrated_jitter(frequency, density, 3.2e9)
    expected = math.sqrt(1e-1 * (1 / 1e4 - 1 / 6e7)) / (2 * math.pi * 3.2e9)
    assert jitter == pytest.approx(expected, rel=1e-4)


def test_integration_fails_on_bad_spectra():
    frequency = np.geomspace(1e3, 1e9, 20)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, np.full(20, np.nan), 3.2e9)
    with pytest.raises(ValueError):
        noise.integrated_jitter(frequency, np.full(20, -1e-12), 3.2e9)
    with pytest.raises(ValueError, match="outside"):
        noise.integrated_jitter(np.geomspace(1e5, 1e9, 20), np.full(20, 1e-12), 3.2e9)


def test_loop_shaping_in_and_out_of_band():
    loop = Loop()
    low, high = np.array([1e3]), np.array([2e8])
    time_density = 1e-30
    in_band = noise.reference_side(loop, low, time_density)[0]
    expected = loop.n**2 * (2 * math.pi * loop.f_ref) ** 2 * time_density
    assert in_band == pytest.approx(expected, rel=1e-3)
    assert noise.reference_side(loop, high, time_density)[0] < 1e-3 * expected

    # The oscillator passes above the bandwidth and is held below it
    assert noise.oscillator_side(loop, high, 1.0)[0] == pytest.approx(1.0, rel=1e-2)
    assert noise.oscillator_side(loop, low, 1.0)[0] < 1e-4

    # The pump's current counts as a reference phase of i 2 pi / Icp
    current = 1e-22
    pump = noise.pump_side(loop, low, current)[0]
    assert pump == pytest.approx((2 * math.pi * loop.n / loop.icp) ** 2 * current, rel=1e-3)

    # A voltage on vtune above the bandwidth moves the phase by Kvco / f
    assert noise.tuning_side(loop, high, 1e-16)[0] == pytest.approx((loop.kvco / 2e8) ** 2 * 1e-16, rel=1e-2)
    assert noise.tuning_side(loop, high, 1e-16, 25e6)[0] == pytest.approx((25e6 / 2e8) ** 2 * 1e-16, rel=1e-2)


def test_oscillator_phase_noise_of_white_source():
    frequency = np.array([1e5, 1e6])
    sensitivity = np.full(8, 3e12)
    white = np.full(8, 1e-22)
    result = noise.oscillator_phase_noise(frequency, sensitivity, white)
    assert result == pytest.approx(9e24 * 1e-22 / (2 * math.pi * frequency) ** 2, rel=1e-12)

    # Hajimiri and Lee: L = Gamma_rms^2 i^2 / (2 qmax^2 (2 pi f)^2) with Gamma = 0.75, qmax = 0.25 pC
    gamma = noise.oscillator_phase_noise(frequency, np.full(8, 0.75 / 0.25e-12), white)
    expected = 0.75**2 * 1e-22 / (2 * 0.25e-12**2 * (2 * math.pi * frequency) ** 2)
    assert noise.single_sideband_dbc(gamma) == pytest.approx(10 * np.log10(expected), abs=1e-9)

    # Sensitivity in one half of the cycle only halves the white part
    half = np.where(np.arange(8) < 4, 3e12, 0.0)
    assert noise.oscillator_phase_noise(frequency, half, white) == pytest.approx(result / 2)

    # Low-frequency excess counts on top, the coil over the whole cycle
    excess = np.zeros((8, 2))
    excess[:, 0] = 10e-22
    flicker = noise.oscillator_phase_noise(frequency, sensitivity, white, excess=excess, stationary=1e-22)
    assert flicker[0] == pytest.approx(12 * result[0])
    assert flicker[1] == pytest.approx(2 * result[1])


def test_coherent_source_cancels_over_an_odd_cycle():
    frequency = np.array([1e5])
    phases = 2 * math.pi * np.arange(16) / 16
    sensitivity = 1e12 * np.cos(phases)
    white = np.zeros(16)

    # A current that follows the sensitivity's sign adds up, one that is even in the cycle cancels
    aligned = 1e-10 * np.sign(np.cos(phases))[:, None]
    even = 1e-10 * np.abs(np.sin(phases))[:, None] * np.sign(np.sin(phases))[:, None]
    added = noise.oscillator_phase_noise(frequency, sensitivity, white, coherent=aligned)
    cancelled = noise.oscillator_phase_noise(frequency, sensitivity, white, coherent=even)
    mean = np.mean(1e12 * np.abs(np.cos(phases)) * 1e-10)
    assert added[0] == pytest.approx(mean**2 / (2 * math.pi * 1e5) ** 2, rel=1e-9)
    assert cancelled[0] < 1e-12 * added[0]
    flipped = noise.oscillator_phase_noise(frequency, sensitivity, white, coherent=-aligned)
    assert flipped == pytest.approx(added)


def test_edge_jitter_from_noise_faster_than_the_edge():
    slope, swing = 1e10, 1.0
    transition = swing / slope
    frequency = np.linspace(0.01 / transition, 1 / transition, 200001)
    density = np.where((frequency >= 0.2 / transition) & (frequency <= 0.8 / transition), 1e-20, 0.0)
    sigma = noise.edge_jitter(frequency, density, slope, swing)
    expected = math.sqrt(1e-20 * 0.6 / transition) / slope
    print(f"edge jitter {sigma * 1e15:.3f} fs against {expected * 1e15:.3f} fs")
    assert sigma == pytest.approx(expected, rel=1e-3)
    assert noise.edge_jitter(frequency, 4 * density, slope, swing) == pytest.approx(2 * sigma)
    assert noise.edge_jitter(frequency, density, -slope, swing) == pytest.approx(sigma)

    # Noise much slower than the edge leaves it alone
    slow = np.where(frequency < 0.02 / transition, 1e-20, 0.0)
    assert noise.edge_jitter(frequency, slow, slope, swing) < 0.05 * sigma
    with pytest.raises(ValueError):
        noise.edge_jitter(frequency, density, 0.0, swing)


def test_edge_density_holds_the_variance():
    rate = 125e6
    density = noise.edge_density(1e-13, rate)
    assert density * rate / 2 == pytest.approx(1e-26)


def write_spectrum(path, rows):
    path.write_text("".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def test_read_spectrum(tmp_path):
    path = write_spectrum(tmp_path / "good.txt", [(1e4, 2e-9), (1e5, 3e-9), (1e6, 1e-9)])
    frequency, density = noise.read_spectrum(path)
    assert frequency.tolist() == [1e4, 1e5, 1e6]
    assert density == pytest.approx([4e-18, 9e-18, 1e-18])


def test_read_spectrum_fails_on_missing_or_garbled(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "text.txt", [(1e4, "nan"), (1e5, 3e-9)]))
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "word.txt", [(1e4, "error"), (1e5, 3e-9)]))
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "ragged.txt", [(1e4, 1e-9), (1e5,)]))
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "one.txt", [(1e4, 1e-9)]))
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "negative.txt", [(1e4, -1e-9), (1e5, 1e-9)]))
    with pytest.raises(ValueError):
        noise.read_spectrum(write_spectrum(tmp_path / "two.txt",
                                           [(1e4, 1e-9, 1e4, 1e-9), (1e5, 1e-9, 1e5, 1e-9)]))
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(ValueError):
        noise.read_spectrum(tmp_path / "empty.txt")


def test_tank_charge():
    # 2 nH resonates with 1.237 pF at 3.2 GHz
    assert noise.tank_charge(3.2e9, 2e-9, 0.7) == pytest.approx(1.2368e-12 * 0.7, rel=1e-3)


def test_gated_pump_counts_white_by_duty_and_flicker_by_its_square():
    frequency = np.geomspace(1e4, 1e9, 51)
    white = 1e-22
    on = white * (1 + 1e7 / frequency)
    off = np.full(frequency.size, 1e-26)
    result = noise.gated_density(frequency, on, off, 0.025)
    top = 0.025 * white + 0.975e-26
    assert result[-1] == pytest.approx(top, rel=1e-2)
    flicker = white * 1e7 / 1e4
    assert result[0] == pytest.approx(0.025 * white + 0.025**2 * (flicker - 1e7 / 125e6 * white) + 0.975e-26,
                                      rel=1e-3)
    with pytest.raises(ValueError):
        noise.gated_density(frequency, on, off, 1.5)


def test_read_contributions_by_device(tmp_path):
    names = ["inoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_n.xm1.nmos",
             "onoise_n.xm1.nmos_flicker", "onoise_n.xm1.nmos_thermal noise", "onoise_spectrum"]
    header = "frequency frequency " + " ".join(f"frequency {name}" for name in names)
    rows = []
    for frequency in (1e4, 1e5):
        values = [1e-9, 3e-9, 3e-9, 4e-9, 2e-9, 2e-9, 5e-9]
        rows.append(" ".join(f"{frequency} {value}" for value in [frequency] + values))
    path = tmp_path / "all.txt"
    path.write_text(header + "\n" + "\n".join(rows) + "\n")
    frequency, devices = noise.read_contributions(path)
    assert frequency.tolist() == [1e4, 1e5]
    assert sorted(devices) == ["n.xm1.nmos", "r1", "total"]
    assert devices["n.xm1.nmos"] == pytest.approx([16e-18, 16e-18])
    assert devices["total"] == pytest.approx([25e-18, 25e-18])

    # A cut row, a word among the numbers or a missing total fails
    path.write_text(header + "\n" + rows[0] + "\n" + rows[1].rsplit(" ", 2)[0] + "\n")
    with pytest.raises(ValueError):
        noise.read_contributions(path)
    path.write_text(header + "\n" + rows[0] + "\n" + rows[1].replace("4e-09", "nan?") + "\n")
    with pytest.raises(ValueError):
        noise.read_contributions(path)
    path.write_text(header.replace("onoise_spectrum", "onoise_other") + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="onoise_spectrum"):
        noise.read_contributions(path)
    with pytest.raises(FileNotFoundError):
        noise.read_contributions(tmp_path / "absent.txt")


def test_frequency_modulation_of_a_slow_source():
    # 1 MHz/mA on 1 nA/sqrt(Hz) moves the frequency by 1 Hz/sqrt(Hz), so the phase by 1/f
    frequency = np.array([1e4, 1e6])
    result = noise.frequency_modulation(frequency, 1e9, np.full(2, 1e-18))
    assert result == pytest.approx(1.0 / frequency**2)
    assert noise.frequency_modulation(frequency, -1e9, np.full(2, 1e-18)) == pytest.approx(result)
    with pytest.raises(ValueError):
        noise.frequency_modulation(frequency, 1e9, np.full(2, -1e-18))
