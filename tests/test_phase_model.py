"""Event-driven loop model tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from spreadclock import phase_model as pm
from spreadclock import spur
from spreadclock.loop import Loop

F_REF = 125e6
T_REF = 1 / F_REF


def ideal_parameters(**changes):
    """Return the tt set with the pump, sampler and leakage ideal, changed as given."""
    values = dict(pump_mismatch=0.0, pump_offset=0.0, leakage=0.0, sampler_offset=0.0)
    values.update(changes)
    return replace(pm.typical_parameters(), **values)


def band_for(parameters, frequency):
    """Return the band whose reference voltage runs nearest frequency."""
    return int(np.argmin(np.abs(parameters.band_frequency - frequency)))


def locked_loop(parameters, ratio, error=0.0, edges=None, cycles=600, vtune=None, band=None,
                guard=False):
    """Return a loop started at ratio with its first divider edge error late at the PFD."""
    reference = np.arange(cycles + 8) * T_REF if edges is None else edges
    loop = pm.PhaseLoop(parameters, reference)
    if band is None:
        band = band_for(parameters, ratio * F_REF)
    if vtune is None:
        vtune = parameters.vtune_for(band, ratio * F_REF)
    time = pm.lock_time(parameters.packed(), parameters.dtc_table, parameters.divider_table(),
                        reference[1] + error, pm.CODE_CENTRE)
    loop.start(time, band, vtune, pfd_guard=guard)
    return loop, band


def run(loop, ratio, band, cycles, code=pm.CODE_CENTRE, hold=False, guard=False):
    """Run cycles divider periods and return the errors, rising edges and vtune after each."""
    errors, rises, vtunes = [], [], []
    for _ in range(cycles):
        rise, _, _ = loop.divider_cycle(ratio, code, band, pm.TRIM_CENTRE, hold, False, guard)
        errors.append(loop.last_error)
        rises.append(rise)
        vtunes.append(loop.vtune)
    return np.array(errors), np.array(rises), np.array(vtunes)


def charge(loop):
    p = loop.parameters
    return p.c1 * loop.c1_voltage + p.c2 * loop.vtune


# Filter and VCO

def test_held_pump_leaks_onto_both_capacitors():
    leakage = 1e-6
    parameters = ideal_parameters(leakage=leakage)
    loop, band = locked_loop(parameters, 25)
    before, start = charge(loop), loop.time
    _, _, vtunes = run(loop, 25, band, 200, hold=True)
    moved = charge(loop) - before
    print(f"held pump: charge moved {moved * 1e15:.3f} fC in {(loop.time - start) * 1e9:.2f} ns")
    assert moved == pytest.approx(-leakage * (loop.time - start), rel=1e-9)
    assert np.all(np.diff(vtunes) < 0)


def test_held_pump_slope_is_leakage_over_total_capacitance():
    leakage = 1e-6
    parameters = ideal_parameters(leakage=leakage)
    loop, band = locked_loop(parameters, 25)
    run(loop, 25, band, 100, hold=True)
    start_time, start_vtune = loop.time, loop.vtune
    run(loop, 25, band, 100, hold=True)
    slope = (loop.vtune - start_vtune) / (loop.time - start_time)
    expected = -leakage / (parameters.c1 + parameters.c2)
    print(f"held pump: vtune slope {slope:.6e} V/s against {expected:.6e} V/s")
    assert slope == pytest.approx(expected, rel=1e-6)


def test_current_pulse_lands_on_c2_then_spreads_with_tau():
    c1, c2, r1 = 38e-12, 3.2e-12, 10e3
    tau = r1 * c1 * c2 / (c1 + c2)
    current, width = 1e-3, 100e-12

    # Charge a pulse from rest, then let it relax
    v1, v2 = pm.filter_step(0.6, 0.6, current, c1, c2, r1, width)
    peak = v2 - 0.6
    final = current * width / (c1 + c2)
    v1_tau, v2_tau = pm.filter_step(v1, v2, 0.0, c1, c2, r1, tau)
    v1_late, v2_late = pm.filter_step(v1, v2, 0.0, c1, c2, r1, 40 * tau)
    print(f"pulse: vtune +{peak * 1e3:.3f} mV on C2, +{(v2_late - 0.6) * 1e3:.4f} mV settled, "
          f"tau {tau * 1e9:.2f} ns")
    assert peak == pytest.approx(current * width / c2, rel=2 * width / tau)
    assert v2_late - 0.6 == pytest.approx(final, rel=1e-9)
    assert v1_late == pytest.approx(v2_late, abs=1e-15)
    assert (v2_tau - 0.6 - final) == pytest.approx((peak - final) * math.exp(-1), rel=1e-9)
    assert c1 * (v1_tau - 0.6) + c2 * (v2_tau - 0.6) == pytest.approx(current * width, rel=1e-12)


def test_vco_at_constant_vtune_divides_exactly():
    parameters = ideal_parameters()
    loop, band = locked_loop(parameters, 25)
    frequency = loop.frequency
    ratios = np.random.default_rng(5).integers(pm.RATIO_MIN, pm.RATIO_MAX + 1, 40)
    rises, falls = [], []
    for ratio in ratios:
        rise, fall, _ = loop.divider_cycle(int(ratio), 128, band, 64, True, False, False)
        rises.append(rise)
        falls.append(fall)
    periods = np.diff(rises)
    worst = np.max(np.abs(periods * frequency - ratios[1:]))
    print(f"constant vtune: {frequency / 1e9:.6f} GHz, worst period error {worst:.2e} VCO periods")
    assert loop.vtune == pytest.approx(parameters.vtune_for(band, 25 * F_REF), abs=1e-15)
    assert worst < 1e-9
    assert np.allclose((np.array(falls) - rises) * frequency, parameters.high_cycles, atol=1e-9)


# Loop against the linear model

def test_integer_loop_settles_from_a_phase_step_like_the_linear_model():
    parameters = ideal_parameters()
    step = 200e-12
    loop, band = locked_loop(parameters, 25, error=step)
    errors, _, _ = run(loop, 25, band, 250)
    errors = np.concatenate(([step], errors))
    assert not np.any(np.isnan(errors))

    linear = Loop(icp=parameters.icp, kvco=parameters.kvco[band], r1=parameters.r1,
                  c1=parameters.c1, c2=parameters.c2, n=25, f_ref=F_REF)
    reference = linear.phase_step(step, np.arange(errors.size) * T_REF).time_error

    # Compare the undershoot and the settling into 5 % of the step
    def settled(series):
        return int(np.flatnonzero(np.abs(series) > 0.05 * step)[-1]) + 1

    print(f"phase step: undershoot {errors.min() * 1e12:.2f} ps against "
          f"{reference.min() * 1e12:.2f} ps at cycles {errors.argmin()} and {reference.argmin()}, "
          f"settled in {settled(errors)} and {settled(reference)} cycles")
    assert errors.min() == pytest.approx(reference.min(), rel=0.05)
    assert abs(settled(errors) - settled(reference)) <= 0.05 * settled(reference) + 1
    assert errors[-1] == pytest.approx(reference[-1], abs=0.05e-12)


@pytest.mark.parametrize("mismatch", [0.1, -0.1])
def test_pump_mismatch_holds_the_loop_off_zero(mismatch):
    parameters = ideal_parameters(pump_mismatch=mismatch)
    loop, band = locked_loop(parameters, 25)
    errors, _, _ = run(loop, 25, band, 400)

    # Balance the reset pulse's charge against the leading current
    reset = parameters.reset_delay
    if mismatch > 0:
        expected = -reset * mismatch / (1 - mismatch / 2)
    else:
        expected = -reset * mismatch / (1 + mismatch / 2)
    print(f"mismatch {mismatch:+.2f}: error {errors[-1] * 1e12:.3f} ps against {expected * 1e12:.3f} ps")
    assert errors[-1] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("offset", [10e-12, -10e-12])
def test_pump_offset_holds_the_loop_at_minus_the_offset(offset):
    parameters = ideal_parameters(pump_offset=offset)
    loop, band = locked_loop(parameters, 25)
    errors, _, _ = run(loop, 25, band, 400)
    print(f"offset {offset * 1e12:+.1f} ps: error {errors[-1] * 1e12:.3f} ps")
    assert errors[-1] == pytest.approx(-offset, abs=0.01e-12)


def test_held_current_flows_only_while_held():
    leakage = 100e-9
    without, band = locked_loop(ideal_parameters(), 25)
    errors_without, _, _ = run(without, 25, band, 400)
    loop, band = locked_loop(ideal_parameters(leakage=leakage), 25)
    errors, _, _ = run(loop, 25, band, 400)
    print(f"held current in lock: error {errors[-1] * 1e12:.4f} ps against "
          f"{errors_without[-1] * 1e12:.4f} ps without it")
    assert errors[-1] == pytest.approx(errors_without[-1], abs=1e-15)


# Missing reference and the watchdog

def stopped_reference(cycles, stop):
    return np.arange(cycles + 8)[:stop] * T_REF


@pytest.mark.parametrize("guard", [True, False])
def test_watchdog_cuts_a_missing_reference_pulse_only_when_guarded(guard):
    parameters = ideal_parameters()
    loop, band = locked_loop(parameters, 25, edges=stopped_reference(200, 101))
    run(loop, 25, band, 98, guard=guard)
    before = charge(loop)
    run(loop, 25, band, 4, guard=guard)
    lost = (before - charge(loop)) / parameters.pump_down_current()
    print(f"guard {guard}: down current flowed {lost * 1e9:.3f} ns after the reference stopped")
    if guard:
        assert lost == pytest.approx(parameters.watchdog, rel=1e-6)
    else:
        assert lost > 4 * parameters.watchdog


def test_holdover_entry_step_is_the_watchdog_charge_on_c2():
    parameters = ideal_parameters()
    loop, band = locked_loop(parameters, 25, edges=stopped_reference(200, 101), guard=True)
    run(loop, 25, band, 98, guard=True)
    vtune = loop.vtune
    frequency = loop.frequency
    rise, fall, _ = loop.divider_cycle(25, 128, band, 64, False, False, True)
    rise, fall, _ = loop.divider_cycle(25, 128, band, 64, False, False, True)

    # Down current for the watchdog's time from the divider edge, then rest
    cut = rise + parameters.dtc_table[pm.CODES - 1 - 128] + parameters.watchdog
    v1, v2 = pm.filter_step(vtune, vtune, -parameters.pump_down_current(), parameters.c1,
                            parameters.c2, parameters.r1, parameters.watchdog)
    v1, v2 = pm.filter_step(v1, v2, 0.0, parameters.c1, parameters.c2, parameters.r1, fall - cut)
    dip = (frequency - loop.frequency) / frequency
    print(f"holdover entry: vtune {(loop.vtune - vtune) * 1e3:.3f} mV against "
          f"{(v2 - vtune) * 1e3:.3f} mV, frequency {dip * 100:.3f} % low at the falling edge")
    assert loop.last_error != loop.last_error
    assert loop.vtune == pytest.approx(v2, abs=1e-9)
    assert loop.c1_voltage == pytest.approx(v1, abs=1e-9)


def test_preset_ties_vtune_and_c1_to_mid_rail():
    parameters = ideal_parameters(leakage=1e-6)
    loop, band = locked_loop(parameters, 25, error=100e-12)
    frequency = parameters.band_frequency[band] + parameters.kvco[band] * (
        parameters.preset_voltage - parameters.vtune_reference)
    rises = []
    for ratio in (25, 24, 27, 26):
        rise, _, _ = loop.divider_cycle(ratio, 128, band, 64, False, True, False)
        rises.append(rise)
        assert loop.vtune == parameters.preset_voltage
        assert loop.c1_voltage == parameters.preset_voltage
    periods = np.diff(rises) * frequency
    print(f"preset: vtune {loop.vtune} V, periods {periods} VCO periods")
    assert periods == pytest.approx([24, 27, 26], abs=1e-9)


def test_missing_reference_then_return_with_an_offset_relocks():
    parameters = ideal_parameters(leakage=6.4e-9)
    offset = 0.003
    stop, gap = 100, 500
    early = np.arange(stop) * T_REF
    late = early[-1] + gap * T_REF + np.arange(1, 1500) * T_REF / (1 + offset)
    loop, band = locked_loop(parameters, 25, edges=np.concatenate((early, late)))
    vtune_before = loop.vtune
    errors, _, vtunes = run(loop, 25, band, stop + gap + 1200, guard=True)
    missing = np.isnan(errors[stop + 5:stop + gap - 5])
    moved = (vtunes[-1] - vtune_before) * parameters.kvco[band] / (25 * F_REF)
    print(f"reference gap: {missing.mean() * 100:.0f} % of edges unpaired in the gap, "
          f"{loop.slips} divider edges lost, VCO moved {moved * 100:.4f} %, "
          f"last error {errors[-1] * 1e12:.3f} ps")
    assert missing.all()
    assert moved == pytest.approx(offset, rel=0.01)
    assert np.all(np.abs(errors[-50:]) < 0.5e-12)


def test_wrong_band_slips_on_the_rail_then_locks_on_the_right_one():
    parameters = ideal_parameters()
    band = band_for(parameters, 25 * F_REF)
    slow = band - 5
    loop, _ = locked_loop(parameters, 25, band=slow, vtune=0.6, cycles=1200)
    errors, _, vtunes = run(loop, 25, slow, 400)
    slips = loop.slips
    print(f"band {slow}: {slips} edges lost, vtune {vtunes[-1]:.4f} V, "
          f"{np.isnan(errors).sum()} unpaired divider edges")
    assert slips > 2
    assert vtunes.max() <= parameters.vtune_max
    assert vtunes[-1] > parameters.vtune_max - 1e-3

    # Let the search's band take over
    errors, _, vtunes = run(loop, 25, band, 700)
    lock_vtune = parameters.vtune_for(band, 25 * F_REF)
    print(f"band {band}: {loop.slips - slips} more edges lost, vtune {vtunes[-1]:.4f} V against "
          f"{lock_vtune:.4f} V, last error {errors[-1] * 1e12:.3f} ps")
    assert vtunes[-1] == pytest.approx(lock_vtune, abs=1e-4)
    assert np.all(np.abs(errors[-20:]) < 0.5e-12)


# Fractional loop and the DTC pair

def ideal_gain(parameters, word):
    """Return the codes per VCO period that the pair's linear table needs."""
    pair_step = parameters.dtc_table[1] - parameters.dtc_table[0]
    return 1 / (word * F_REF) / (2 * pair_step)


def residual_ps(errors):
    settled = errors[1000:]
    assert not np.any(np.isnan(settled))
    return float(np.std(settled) * 1e12)


def test_fractional_loop_cancels_the_quantization_error_and_catches_a_swapped_sign():
    parameters = ideal_parameters()
    word = 25.536
    fraction = spur.word_fraction(word)
    band = band_for(parameters, word * F_REF)
    gain = ideal_gain(parameters, word)
    arguments = (parameters.packed(), parameters.band_frequency, parameters.kvco,
                 parameters.dtc_table, parameters.divider_table(), band, fraction)
    corrected = residual_ps(pm.fractional_loop(*arguments, gain, 6000)[0])
    uncorrected = residual_ps(pm.fractional_loop(*arguments, 0.0, 6000)[0])
    swapped = residual_ps(pm.fractional_loop(*arguments, -gain, 6000)[0])
    print(f"word {word}: residual {corrected:.2f} ps rms with the DTC, {uncorrected:.1f} ps "
          f"without, {swapped:.1f} ps with the sign swapped")
    assert corrected < 0.05 * uncorrected
    assert swapped > 1.5 * uncorrected


def test_phase_loop_with_the_logic_codes_and_swapped_paths():
    parameters = ideal_parameters()
    word = 25.536
    cycles = 3000
    ratios, residue2 = spur.mash11_residues(spur.word_fraction(word), cycles)
    codes = spur.dtc_codes(ideal_gain(parameters, word), residue2)
    results = {}
    for name, sequence in (("logic", codes), ("swapped", pm.CODES - 1 - codes)):
        loop, band = locked_loop(parameters, word, cycles=cycles + 8)
        errors = []
        for ratio, code in zip(ratios, sequence):
            loop.divider_cycle(int(ratio), int(code), band, 64, False, False, False)
            errors.append(loop.last_error)
        results[name] = residual_ps(np.array(errors))
    print(f"logic codes: residual {results['logic']:.2f} ps rms, paths swapped "
          f"{results['swapped']:.1f} ps rms")
    assert results["logic"] < 5
    assert results["swapped"] > 20 * results["logic"]


def test_divider_table_defaults_to_the_reversed_reference_table():
    parameters = pm.typical_parameters()
    assert np.array_equal(parameters.divider_table(), parameters.dtc_table[::-1])
    changed = replace(parameters, dtc_table=np.arange(pm.CODES) * 2e-12)
    assert np.array_equal(changed.divider_table(), changed.dtc_table[::-1])


def test_even_differential_inl_reaches_the_pfd():
    # Bow the divider path only, so the differential carries an even part
    # that a single reversed table cannot hold
    codes = np.arange(pm.CODES)
    base = ideal_parameters()
    bow = 10e-12 * ((codes - 128) / 64.0) ** 2
    reference_table = base.dtc_table
    divider_table = base.dtc_table[::-1] + bow
    parameters = replace(base, dtc_divider_table=divider_table)
    differential = reference_table - divider_table
    errors = {}
    for code in (64, 100, 128, 156, 192):
        loop, band = locked_loop(parameters, 25)
        loop.divider_cycle(25, code, band, pm.TRIM_CENTRE, True, False, False)
        errors[code] = loop.last_error
        expected = differential[128] - differential[code]
        print(f"code {code}: PFD error {errors[code] * 1e12:+.4f} ps, expected "
              f"{expected * 1e12:+.4f} ps, of which the bow {bow[code] * 1e12:.2f} ps")
        assert errors[code] == pytest.approx(expected, abs=1e-15)

    # The bow makes codes 64 and 192 late alike, where the odd part alone would cancel
    odd = (errors[64] + errors[192]) - 2 * errors[128]
    print(f"codes 64 and 192 together {odd * 1e12:+.3f} ps late against code 128")
    assert odd == pytest.approx(2 * 10e-12, abs=1e-15)


def test_start_time_places_the_first_error():
    parameters = pm.typical_parameters()
    reference = np.arange(20) * T_REF
    for error in (-300e-12, 300e-12):
        loop = pm.PhaseLoop(parameters, reference)
        band = band_for(parameters, 25 * F_REF)
        loop.start(loop.start_time(reference[1], error), band, 0.6)
        print(f"start {error * 1e12:+.0f} ps: first error {loop.last_error * 1e12:+.4f} ps")
        assert loop.last_error == pytest.approx(error, abs=1e-16)


@pytest.mark.parametrize("error, trim, offset, expected", [
    (5e-12, 64, 0.0, 1), (-5e-12, 64, 0.0, 0),
    (5e-12, 64 + 20, 0.0, 0), (-5e-12, 64 - 20, 0.0, 1),
    (5e-12, 64, 8e-12, 0), (-5e-12, 64, -8e-12, 1),
])
def test_sampler_sign_follows_the_error_the_trim_and_the_offset(error, trim, offset, expected):
    parameters = ideal_parameters(sampler_offset=offset)
    loop, band = locked_loop(parameters, 25, error=error)
    _, _, sign = loop.divider_cycle(25, 128, band, trim, True, False, False)
    print(f"sampler: error {error * 1e12:+.0f} ps, trim {trim}, offset {offset * 1e12:+.0f} ps, "
          f"sign {sign}")
    assert sign == expected


# Refused inputs

@pytest.mark.parametrize("change", [
    dict(dtc_table=np.arange(255) * 3e-12),
    dict(band_frequency=np.full(31, 3.2e9)),
    dict(band_frequency=np.linspace(3.4e9, 3.0e9, 32)),
    dict(kvco=np.full(33, 85e6)),
    dict(dtc_table=np.where(np.arange(256) == 7, np.nan, np.arange(256) * 3e-12)),
    dict(dtc_divider_table=np.arange(255) * 3e-12),
    dict(dtc_divider_table=np.arange(256) * -3e-12),
    dict(icp=math.nan),
    dict(icp=-305e-6),
    dict(r1=0.0),
    dict(leakage=math.inf),
    dict(vtune_min=0.9, vtune_max=0.3),
    dict(high_cycles=8.5),
    dict(kvco=np.full(32, -85e6)),
    dict(divider_delay=2.5e-9),
    dict(watchdog=100e-12),
])
def test_garbled_parameters_are_refused(change):
    with pytest.raises(ValueError):
        replace(pm.typical_parameters(), **change)


def test_garbled_edges_and_controls_are_refused():
    parameters = pm.typical_parameters()
    with pytest.raises(ValueError):
        pm.PhaseLoop(parameters, [0.0, 8e-9, 4e-9])
    with pytest.raises(ValueError):
        pm.PhaseLoop(parameters, [0.0, math.nan])
    loop = pm.PhaseLoop(parameters, np.arange(10) * T_REF)
    with pytest.raises(RuntimeError):
        loop.divider_cycle(25, 128, 16, 64, False, False, False)
    with pytest.raises(ValueError):
        loop.start(0.0, 16, 1.5)
    loop.start(0.0, 16, 0.6)
    for bad in ((32, 128, 16, 64), (25, 256, 16, 64), (25, 128, 32, 64), (25, 128, 16, 128)):
        with pytest.raises(ValueError):
            loop.divider_cycle(*bad, False, False, False)


def test_typical_parameters_match_the_plan():
    parameters = pm.typical_parameters()
    frequencies = parameters.band_frequency
    steps = frequencies[1:] / frequencies[:-1] - 1
    kvco = parameters.kvco
    lowest = frequencies[0] + kvco[0] * (0.3 - parameters.vtune_reference)
    highest = frequencies[31] + kvco[31] * (0.9 - parameters.vtune_reference)
    print(f"tt: band 0 {lowest / 1e9:.5f} GHz at 0.3 V, band 16 {frequencies[16] / 1e9:.5f} GHz, "
          f"band 31 {highest / 1e9:.5f} GHz at 0.9 V, band step {steps.mean() * 100:.3f} %, "
          f"tau {parameters.tau() * 1e9:.2f} ns")
    assert frequencies[16] == pytest.approx(3.18777e9)
    assert np.all(steps > 0) and steps.max() <= 0.0045

    # Band 0 is the vco bench's lowest frequency and band 31 its highest
    assert lowest == pytest.approx(2.9945e9, rel=0.005)
    assert highest == pytest.approx(3.4003e9, rel=0.005)
    assert parameters.tau() == pytest.approx(29.5e-9, rel=0.01)
    word_band = band_for(parameters, 25.536 * F_REF)
    assert 0.3 < parameters.vtune_for(word_band, 25.536 * F_REF) < 0.9
