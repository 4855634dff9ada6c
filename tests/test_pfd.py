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


def test_window_trend_sign_and_size():
    falling = np.linspace(40e-12, 10e-12, 16)
    trend = pfd.window_trend(np.concatenate((np.full(10, 300e-12), falling)), n=16)
    print(f"falling window: trend {trend * 1e12:.2f} ps")
    assert trend == pytest.approx(np.mean(falling[8:]) - np.mean(falling[:8]))
    assert trend < 0
    assert pfd.window_trend(falling[::-1], n=16) == pytest.approx(-trend)


def test_holds_still_needs_both_limit_and_trend():
    flat = np.full(16, 20e-12)
    assert pfd.holds_still(flat, 16, 30e-12, 5e-12)
    ramp = np.linspace(0, 28e-12, 16)
    print(f"ramp trend {pfd.window_trend(ramp, 16) * 1e12:.1f} ps")
    assert not pfd.holds_still(ramp, 16, 30e-12, 5e-12)
    assert not pfd.holds_still(np.append(flat, 31e-12), 16, 30e-12, 5e-12)
    assert not pfd.holds_still(np.append(flat, -31e-12), 16, 30e-12, 5e-12)


@pytest.mark.parametrize("garble", ["odd", "short", "nan"])
def test_window_trend_rejects_garbled(garble):
    errors = np.zeros(16)
    n = 16
    if garble == "odd":
        n = 15
    elif garble == "short":
        errors = errors[:10]
    else:
        errors[-2] = np.nan
    with pytest.raises(ValueError):
        pfd.window_trend(errors, n)


def pumped(errors, volts_per_second=95e6 / 1e-12 * 1e-12):
    """Return a tuning trace that jumps by each error times the pump's gain at each edge."""
    time_axis = np.linspace(0, 10 * T_REF, 20001)
    edges_at = T_REF * (np.arange(errors.size) + 0.5)
    vtune = 0.6 + np.sum([(time_axis > edge) * error * volts_per_second
                          for edge, error in zip(edges_at, errors)], axis=0)
    return time_axis, vtune, edges_at


def test_tuning_steps_follow_the_error():
    errors = np.array([20e-12, -10e-12, 5e-12, -30e-12, 15e-12])
    time_axis, vtune, edges_at = pumped(errors)
    steps = pfd.tuning_steps(time_axis, vtune, edges_at - 0.1e-9, edges_at + 0.6e-9)
    print("steps " + " ".join(f"{step * 1e3:.3f}" for step in steps) + " mV")
    assert steps == pytest.approx(errors * 95e6, rel=1e-6)


def test_correlation_sign_follows_the_correction():
    errors = np.array([20e-12, -10e-12, 5e-12, -30e-12, 15e-12, 2e-12])
    noise = np.array([0.1, -0.2, 0.05, 0.1, -0.1, 0.0]) * 1e-3
    right = pfd.correction_correlation(errors * 95e6 + noise, errors)
    wrong = pfd.correction_correlation(-errors * 95e6 + noise, errors)
    print(f"correlation {right:.3f} for a correcting pump, {wrong:.3f} for a reversed one")
    assert right > 0.95
    assert wrong < -0.95
    assert pfd.correction_correlation(errors, errors * 95e6 + noise) == pytest.approx(right)


@pytest.mark.parametrize("garble", ["short", "unequal", "nan", "flat"])
def test_correlation_rejects_garbled(garble):
    errors = np.array([20e-12, -10e-12, 5e-12, -30e-12])
    steps = errors * 95e6
    if garble == "short":
        errors, steps = errors[:2], steps[:2]
    elif garble == "unequal":
        steps = steps[:-1]
    elif garble == "nan":
        steps = steps.copy()
        steps[1] = np.nan
    else:
        steps = np.zeros(4)
    with pytest.raises(ValueError):
        pfd.correction_correlation(steps, errors)


@pytest.mark.parametrize("garble", ["reversed", "outside", "unequal"])
def test_tuning_steps_reject_garbled(garble):
    errors = np.array([20e-12, -10e-12, 5e-12])
    time_axis, vtune, edges_at = pumped(errors)
    before, after = edges_at - 0.1e-9, edges_at + 0.6e-9
    if garble == "reversed":
        before, after = after, before
    elif garble == "outside":
        after = after + 20 * T_REF
    else:
        after = after[:-1]
    with pytest.raises(ValueError):
        pfd.tuning_steps(time_axis, vtune, before, after)


ICP = 305e-6


def test_held_zero_is_where_the_charge_line_crosses():
    # Charges follow Icp (e - e0) with a zero at -3 ps
    late, early = np.full(12, 20e-12), np.full(12, -20e-12)
    zeros = pfd.held_zeros(late, ICP * (late + 3e-12), early, ICP * (early + 3e-12))
    print(f"zero {zeros[0] * 1e12:.4f} ps")
    assert zeros == pytest.approx(np.full(12, -3e-12), abs=1e-17)

    # A lower gain in the held state moves neither zero
    zeros = pfd.held_zeros(late, 0.8 * ICP * (late - 2e-12), early, 0.8 * ICP * (early - 2e-12))
    assert zeros == pytest.approx(np.full(12, 2e-12), abs=1e-17)


def test_held_zero_follows_one_side_alone():
    # 4 ps of extra charge on the late side alone tilts the line through both runs
    late, early = np.array([20e-12]), np.array([-20e-12])
    zeros = pfd.held_zeros(late, ICP * late + ICP * 4e-12, early, ICP * early)
    assert zeros[0] == pytest.approx(20e-12 - 24e-12 * 40 / 44, abs=1e-17)


@pytest.mark.parametrize("garble", ["swapped", "same_sign", "short", "nan", "falling"])
def test_held_zero_rejects_garbled(garble):
    late, early = np.full(4, 20e-12), np.full(4, -20e-12)
    q_late, q_early = ICP * late, ICP * early
    if garble == "swapped":
        late, early = early, late
    elif garble == "same_sign":
        early = np.full(4, 5e-12)
    elif garble == "short":
        q_early = q_early[:-1]
    elif garble == "nan":
        q_late = q_late.copy()
        q_late[2] = np.nan
    elif garble == "falling":
        q_late, q_early = q_early, q_late
    with pytest.raises(ValueError):
        pfd.held_zeros(late, q_late, early, q_early)


def test_settled_zero_takes_the_last_once_still():
    zeros = -3e-12 - 2e-12 * np.exp(-np.arange(30) / 3.0)
    value = pfd.settled_zero(zeros, span=8, limit=0.2e-12)
    print(f"settled at {value * 1e12:.4f} ps")
    assert value == pytest.approx(zeros[-1], abs=1e-18)


@pytest.mark.parametrize("step", [0.25e-12, -0.25e-12])
def test_settled_zero_fails_while_moving(step):
    zeros = np.concatenate([np.zeros(10), np.full(5, step)])
    with pytest.raises(ValueError):
        pfd.settled_zero(zeros, span=8, limit=0.2e-12)

    # The same move inside the limit passes
    assert pfd.settled_zero(zeros * 0.6, span=8, limit=0.2e-12) == pytest.approx(0.6 * step)


def test_settled_zero_needs_more_than_a_span():
    with pytest.raises(ValueError):
        pfd.settled_zero(np.zeros(8), span=8)
    with pytest.raises(ValueError):
        pfd.settled_zero(np.array([0.0] * 9 + [np.nan]), span=8)


def test_worst_in_both_orders():
    assert pfd.worst([-3.0, 2.0, 1.0]) == -3.0
    assert pfd.worst([1.0, 2.0, -3.0]) == -3.0
    assert pfd.worst([3.0, -2.0]) == 3.0
    assert pfd.worst([-2.0, 3.0]) == 3.0
    with pytest.raises(ValueError):
        pfd.worst([])
    with pytest.raises(ValueError):
        pfd.worst([1.0, np.nan])
