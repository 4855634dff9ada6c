"""PFD time error tests"""

import numpy as np
import pytest

from spreadclock import pfd

T_REF = 8e-9


def reference(count=40, start=10e-9):
    return start + T_REF * np.arange(count)


def test_time_error_sign_and_value():
    ref = reference()
    offsets = np.linspace(-300e-12, 300e-12, ref.size)
    div = ref + offsets
    errors = pfd.time_error(ref, div)
    print(f"time error from {errors[0] * 1e12:.1f} to {errors[-1] * 1e12:.1f} ps")
    assert errors == pytest.approx(offsets, abs=1e-18)

    # Swapping the edge trains flips the sign
    assert pfd.time_error(div, ref) == pytest.approx(-offsets, abs=1e-18)


def test_large_errors_within_half_period():
    ref = reference()
    offsets = np.where(np.arange(ref.size) % 2, 3.9e-9, -3.9e-9)
    errors = pfd.time_error(ref, ref + offsets)
    assert errors == pytest.approx(offsets, abs=1e-18)


def test_divider_edges_outside_the_span_are_ignored():
    ref = reference()
    div = np.concatenate(([ref[0] - T_REF], ref + 50e-12, [ref[-1] + T_REF]))
    assert pfd.time_error(ref, div) == pytest.approx(np.full(ref.size, 50e-12), abs=1e-18)


def test_missing_divider_edge_raises():
    ref = reference()
    div = np.delete(ref + 20e-12, 17)
    with pytest.raises(ValueError, match="cycle 17"):
        pfd.time_error(ref, div)


def test_extra_divider_edge_raises():
    ref = reference()
    div = np.sort(np.append(ref + 20e-12, ref[12] + 4.5e-9))
    with pytest.raises(ValueError):
        pfd.time_error(ref, div)


@pytest.mark.parametrize("garble", ["nan", "unsorted", "short"])
def test_garbled_edges_raise(garble):
    ref = reference()
    div = ref + 20e-12
    if garble == "nan":
        div[3] = np.nan
    elif garble == "unsorted":
        div[[3, 4]] = div[[4, 3]]
    else:
        ref = ref[:1]
    with pytest.raises(ValueError):
        pfd.time_error(ref, div)


def test_worst_abs_last_in_both_orders():
    head = np.full(20, 100e-12)
    for tail in ([3e-12, -5e-12], [-5e-12, 3e-12]):
        errors = np.concatenate((head, np.zeros(14), tail))
        worst = pfd.worst_abs_last(errors, n=16)
        print(f"tail {tail}: worst {worst * 1e12:.1f} ps")
        assert worst == pytest.approx(5e-12)


def test_worst_abs_last_uses_only_the_tail():
    errors = np.concatenate(([200e-12], np.full(16, 1e-12)))
    assert pfd.worst_abs_last(errors, n=16) == pytest.approx(1e-12)
    assert pfd.worst_abs_last(errors, n=17) == pytest.approx(200e-12)


def test_worst_abs_last_rejects_short_or_nan():
    with pytest.raises(ValueError):
        pfd.worst_abs_last(np.zeros(15), n=16)
    errors = np.zeros(16)
    errors[-1] = np.nan
    with pytest.raises(ValueError):
        pfd.worst_abs_last(errors, n=16)
