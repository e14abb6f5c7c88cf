import numpy as np
import pytest

from quasp.settling import paired_errors, phase_crossings, rms_difference_pct

PERIOD = 10e-9


def edges(count, start=0.0):
    return start + PERIOD * np.arange(count)


# PAIRED ERRORS

def test_constant_lag_is_positive():
    errors = paired_errors(edges(10), edges(12, 0.3e-9), 10)
    assert np.allclose(errors, 0.3e-9)


def test_constant_lead_is_negative():
    errors = paired_errors(edges(10), edges(12, -0.3e-9), 10)
    assert np.allclose(errors, -0.3e-9)


def test_first_pair_is_the_nearest_edge():
    fb = edges(12, -2 * PERIOD + 1e-9)
    errors = paired_errors(edges(10), fb, 10)
    assert np.allclose(errors, 1e-9)


def test_a_slip_shows_as_a_whole_period():
    ref = edges(10)
    fb = np.delete(edges(12, 2e-9), 5)
    errors = paired_errors(ref, fb, 10)
    assert np.allclose(errors[:5], 2e-9)
    assert np.allclose(errors[5:], 2e-9 + PERIOD)


def test_errors_past_half_a_period_are_kept():
    ref = edges(6)
    fb = ref + np.array([1, 3, 5, 7, 9, 11]) * 1e-9
    errors = paired_errors(ref, fb, 6)
    assert errors[-1] == pytest.approx(11e-9)


def test_only_the_requested_cycles():
    assert paired_errors(edges(10), edges(10, 1e-9), 4).size == 4


def test_too_few_feedback_edges_fail():
    with pytest.raises(ValueError):
        paired_errors(edges(10), edges(5, 1e-9), 10)


def test_too_few_reference_edges_fail():
    with pytest.raises(ValueError):
        paired_errors(edges(3), edges(10, 1e-9), 10)


def test_no_feedback_near_the_first_edge_fails():
    with pytest.raises(ValueError):
        paired_errors(edges(10), edges(10, 6e-9) + 20 * PERIOD, 5)


def test_missing_or_garbled_edges_fail():
    with pytest.raises(ValueError):
        paired_errors(None, edges(10), 5)
    with pytest.raises(ValueError):
        paired_errors(edges(10)[::-1], edges(10), 5)
    with pytest.raises(ValueError):
        paired_errors(edges(10), [np.nan] * 10, 5)


# RMS DIFFERENCE

def test_ten_percent_larger_model():
    run = np.array([1.0, -1.0, 1.0, -1.0])
    assert rms_difference_pct(1.1 * run, run) == pytest.approx(10.0)


def test_difference_is_scaled_by_the_run_not_the_model():
    run = np.array([2.0, -2.0])
    model = np.array([1.0, -1.0])
    assert rms_difference_pct(model, run) == pytest.approx(50.0)
    assert rms_difference_pct(run, model) == pytest.approx(100.0)


def test_equal_records_agree():
    run = np.linspace(-1, 1, 9)
    assert rms_difference_pct(run, run) == 0.0


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        rms_difference_pct([1.0, 2.0], [1.0, 2.0, 3.0])


def test_zero_run_fails():
    with pytest.raises(ValueError):
        rms_difference_pct([1.0, 2.0], [0.0, 0.0])


def test_missing_or_garbled_records_fail():
    with pytest.raises(ValueError):
        rms_difference_pct(None, [1.0])
    with pytest.raises(ValueError):
        rms_difference_pct([np.inf], [1.0])


# PHASE CROSSINGS

def test_crossings_of_a_steady_phase():
    time = np.linspace(0, 10e-9, 101)
    found = phase_crossings(time, 0.25 + 800e6 * time)
    assert np.allclose(found, (np.arange(1, 9) - 0.25) / 800e6)


def test_crossings_follow_a_frequency_step():
    time = np.linspace(0, 20e-9, 2001)
    phase = np.where(time < 10e-9, 1e9 * time, 10 + 0.5e9 * (time - 10e-9))
    found = phase_crossings(time, phase)
    assert np.allclose(np.diff(found)[:9], 1e-9)
    assert np.allclose(np.diff(found)[-3:], 2e-9)


def test_a_falling_phase_gives_no_rising_crossing():
    time = np.linspace(0, 10e-9, 101)
    assert phase_crossings(time, 5 - 1e9 * time).size == 0


def test_a_phase_that_skips_a_cycle_fails():
    with pytest.raises(ValueError):
        phase_crossings([0.0, 1e-9, 2e-9], [0.5, 0.9, 2.1])


def test_garbled_phase_fails():
    with pytest.raises(ValueError):
        phase_crossings([0.0, 1e-9], [0.5])
    with pytest.raises(ValueError):
        phase_crossings([1e-9, 0.0], [0.5, 1.5])
    with pytest.raises(ValueError):
        phase_crossings(None, [0.5, 1.5])
