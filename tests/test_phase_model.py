"""Event-driven loop model tests"""

import math
from dataclasses import replace

import numpy as np
import pytest

from spreadclock import phase_model as pm
from spreadclock.loop import Loop

F_REF = 125e6


def ideal_parameters(**changes):
    """Return the tt set with the pump, sampler and leakage ideal, changed as given."""
    values = dict(pump_mismatch=0.0, pump_offset=0.0, leakage=0.0, sampler_offset=0.0)
    values.update(changes)
    return replace(pm.typical_parameters(), **values)


def band_for(parameters, frequency):
    """Return the band nearest frequency at the reference voltage."""
    return int(np.argmin(np.abs(parameters.band_frequency - frequency)))


def locked_loop(parameters, ratio, cycles, error=0.0, edges=None):
    """Return a loop started in lock at ratio, its divider edge error late at the first pair."""
    reference = np.arange(cycles + 8) / F_REF if edges is None else edges
    loop = pm.PhaseLoop(parameters, reference)
    band = band_for(parameters, ratio * F_REF)
    vtune = parameters.vtune_for(band, ratio * F_REF)
    time = pm.lock_time(parameters.packed(), parameters.dtc_table, reference[1] + error,
                        pm.CODE_CENTRE)
    loop.start(time, band, vtune)
    return loop, band


def test_integer_loop_settles_from_a_phase_step():
    parameters = ideal_parameters()
    loop, band = locked_loop(parameters, 25, 400, error=200e-12)
    errors = [loop.last_error]
    for _ in range(300):
        loop.divider_cycle(25, 128, band, 64, False, False, False)
        errors.append(loop.last_error)
    errors = np.array(errors)
    print(f"phase step: first {errors[0] * 1e12:.1f} ps, last {errors[-1] * 1e12:.3f} ps")
    assert errors[0] == pytest.approx(200e-12, abs=1e-12)
    assert abs(errors[-1]) < 0.1e-12
