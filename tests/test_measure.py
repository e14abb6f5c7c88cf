import math

import numpy as np
import pytest

from quasp import measure

PS = 1e-12
NS = 1e-9
NAN = float("nan")


# CROSSINGS

def test_crossings_of_a_triangle():
    time = np.array([0, 1, 2, 3, 4]) * NS
    value = np.array([0, 1.8, 0, 1.8, 0])
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([0.5 * NS, 2.5 * NS], abs=1e-18)
    assert measure.crossings(time, value, 0.9, "fall") == pytest.approx([1.5 * NS, 3.5 * NS], abs=1e-18)
    assert measure.crossings(time, value, 0.9, "both") == pytest.approx(
        [0.5 * NS, 1.5 * NS, 2.5 * NS, 3.5 * NS], abs=1e-18)


def test_crossing_on_uneven_steps():
    time = np.array([0, 1, 3]) * NS
    value = np.array([0, 0.3, 1.5])
    assert measure.crossings(time, value, 0.9, "rise") == pytest.approx([2 * NS], abs=1e-18)
    assert measure.crossings(time, value, 0.9, "fall").size == 0


def test_crossing_level_matters():
    time = np.array([0, 1]) * NS
    value = np.array([0, 1.8])
    assert measure.crossings(time, value, 0.45, "rise") == pytest.approx([0.25 * NS], abs=1e-18)


def test_no_crossing_is_empty():
    assert measure.crossings([0, NS], [0, 0.5], 0.9, "both").size == 0


@pytest.mark.parametrize("time, value, edge", [
    ([], [], "rise"),
    ([0], [0], "rise"),
    ([0, NS, 2 * NS], [0, NAN, 1.8], "rise"),
    ([0, NS, 2 * NS], [0, 1.8], "rise"),
    ([0, 2 * NS, NS], [0, 1.8, 0], "rise"),
    ([0, NS], [0, 1.8], "up"),
    (None, [0, 1.8], "rise"),
])
def test_crossings_reject_bad_input(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.9, edge)


# WINDOW

def test_window_is_inclusive():
    edges = np.array([1, 2, 3, 4, 5]) * NS
    assert measure.window(edges, 2 * NS, 4 * NS) == pytest.approx([2 * NS, 3 * NS, 4 * NS])


@pytest.mark.parametrize("edges, start, stop", [
    ([], 0, NS),
    ([2 * NS, 3 * NS], 0, NS),
    ([1 * NS, 2 * NS], 2 * NS, 1 * NS),
    ([1 * NS, NAN], 0, 3 * NS),
    ([2 * NS, 1 * NS], 0, 3 * NS),
])
def test_window_rejects_bad_input(edges, start, stop):
    with pytest.raises(ValueError):
        measure.window(edges, start, stop)


# PHASE ERRORS

REF = np.arange(6) * 10 * NS


def test_lagging_feedback_is_positive():
    errors = measure.phase_errors(REF, REF + 37 * PS)
    assert errors == pytest.approx(np.full(6, 37 * PS), abs=1e-18)


def test_leading_feedback_is_negative():
    errors = measure.phase_errors(REF, REF - 37 * PS)
    assert errors == pytest.approx(np.full(6, -37 * PS), abs=1e-18)


def test_phase_errors_per_edge():
    offsets = np.array([10, -20, 30, -40, 50, 0]) * PS
    assert measure.phase_errors(REF, REF + offsets) == pytest.approx(offsets, abs=1e-18)


def test_feedback_beyond_the_reference_span_is_ignored():
    feedback = np.arange(-1, 8) * 10 * NS + 37 * PS
    assert measure.phase_errors(REF, feedback) == pytest.approx(np.full(6, 37 * PS), abs=1e-18)


@pytest.mark.parametrize("feedback", [
    np.delete(REF + 37 * PS, 3),
    np.arange(12) * 5 * NS + 37 * PS,
    REF + 5 * NS,
    REF + 6 * NS,
    np.array([]),
    np.where(np.arange(6) == 2, NAN, REF),
])
def test_phase_errors_reject_unpaired_edges(feedback):
    with pytest.raises(ValueError):
        measure.phase_errors(REF, feedback)


def test_phase_errors_need_two_reference_edges():
    with pytest.raises(ValueError):
        measure.phase_errors(REF[:1], REF[:1])


# WORST MAGNITUDE

@pytest.mark.parametrize("values", [[3, -5], [-5, 3], [5, -3], [-3, 5]])
def test_worst_abs_in_both_orders(values):
    assert measure.worst_abs(values) == 5


@pytest.mark.parametrize("values", [[], [3, NAN], None])
def test_worst_abs_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst_abs(values)


# FREQUENCY

def test_mean_frequency_of_800_mhz():
    edges = np.arange(9) * 1.25 * NS + 0.3 * NS
    assert measure.mean_frequency(edges) == pytest.approx(800e6, rel=1e-12)


def test_mean_frequency_spans_first_to_last():
    assert measure.mean_frequency([0, 1 * NS, 3 * NS]) == pytest.approx(2 / (3 * NS), rel=1e-12)


@pytest.mark.parametrize("edges", [[], [0, NS], [0, NS, NAN], [0, 2 * NS, NS], [0, NS, NS]])
def test_mean_frequency_rejects_bad_input(edges):
    with pytest.raises(ValueError):
        measure.mean_frequency(edges)


def test_frequency_error_sign():
    fast = np.arange(11) / (800e6 * (1 + 100e-6))
    slow = np.arange(11) / (800e6 * (1 - 250e-6))
    assert measure.frequency_error_ppm(fast, 800e6) == pytest.approx(100, abs=1e-6)
    assert measure.frequency_error_ppm(slow, 800e6) == pytest.approx(-250, abs=1e-6)


@pytest.mark.parametrize("target", [0, -800e6, NAN, None])
def test_frequency_error_rejects_bad_target(target):
    with pytest.raises(ValueError):
        measure.frequency_error_ppm(np.arange(5) * 1.25 * NS, target)


# PHASE SPACING

PERIOD = 1.25 * NS
A = np.arange(5) * PERIOD + 0.2 * NS
B = A + 160 * PS
C = B + 150 * PS


def test_spacing_difference_is_t1_minus_t2():
    assert measure.spacing_differences(A, B, C) == pytest.approx(np.full(5, 10 * PS), abs=1e-18)


def test_spacing_difference_sign():
    late_b = A + 170 * PS
    assert measure.spacing_differences(A, late_b, C) == pytest.approx(np.full(5, 30 * PS), abs=1e-18)
    early_b = A + 150 * PS
    assert measure.spacing_differences(A, early_b, early_b + 160 * PS) == pytest.approx(
        np.full(5, -10 * PS), abs=1e-18)


def test_spacing_difference_per_cycle():
    first = np.array([160, 162, 158, 161, 160]) * PS
    second = np.array([150, 149, 152, 150, 160]) * PS
    b = A + first
    c = b + second
    assert measure.spacing_differences(A, b, c) == pytest.approx(first - second, abs=1e-18)


def test_spacing_takes_next_edges_not_nearest():
    b = np.concatenate(([A[0] - 20 * PS], B))
    assert measure.spacing_differences(A, b, C) == pytest.approx(np.full(5, 10 * PS), abs=1e-18)


@pytest.mark.parametrize("a, b, c", [
    (A, C, B),
    (B, A, C),
    (C, B, A),
    (A, np.delete(B, 2), C),
    (A, B, np.delete(C, 2)),
    (A, B[:-1], C[:-1]),
    (A, B, np.array([])),
    (A[:1], B[:1], C[:1]),
    (A, np.where(np.arange(5) == 1, NAN, B), C),
])
def test_spacing_rejects_missing_or_swapped_edges(a, b, c):
    with pytest.raises(ValueError):
        measure.spacing_differences(a, b, c)


# LEVELS

TIME = np.array([0, 1, 3]) * NS
RAMP = np.array([0, 1.0, 0])


def test_value_at_one_and_many_times():
    assert measure.value_at(TIME, RAMP, 2 * NS) == pytest.approx(0.5)
    assert measure.value_at(TIME, RAMP, [0.5 * NS, 2.5 * NS]) == pytest.approx([0.5, 0.25])


@pytest.mark.parametrize("when", [-1 * PS, 3 * NS + 1 * PS, NAN, []])
def test_value_at_rejects_times_outside(when):
    with pytest.raises(ValueError):
        measure.value_at(TIME, RAMP, when)


def test_value_at_rejects_garbled_record():
    with pytest.raises(ValueError):
        measure.value_at(TIME, [0, 1.0], NS)


STEP_TIME = np.array([0, 1, 2, 3, 4, 5]) * NS
STEP = np.array([0.3, 0.3, 1.5, 1.5, 0.4, 1.4])


@pytest.mark.parametrize("when, expected", [(0.5 * NS, 0), (2.5 * NS, 1)])
def test_decision_levels(when, expected):
    assert measure.decision(STEP_TIME, STEP, when, 1.8) == expected


@pytest.mark.parametrize("when, vdd", [
    (1.5 * NS, 1.8),
    (4 * NS, 1.8),
    (5 * NS, 1.8),
    (2.5 * NS, 1.9),
    (0.5 * NS, 1.4),
    (6 * NS, 1.8),
    (0.5 * NS, 0),
    (0.5 * NS, NAN),
])
def test_decision_fails_when_undecided(when, vdd):
    with pytest.raises(ValueError):
        measure.decision(STEP_TIME, STEP, when, vdd)


# TONE AMPLITUDE

def uneven_record():
    generator = np.random.default_rng(7)
    time = np.sort(np.concatenate(([0, 200 * NS], generator.uniform(0, 200 * NS, 20000))))
    value = (0.9 + 0.010 * np.sin(2 * np.pi * 100e6 * time + 0.3)
             + 0.020 * np.sin(2 * np.pi * 300e6 * time))
    return time, value


def test_tone_amplitudes_on_uneven_steps():
    time, value = uneven_record()
    assert measure.tone_amplitude(time, value, 100e6, 13.7 * NS, 187.2 * NS) == pytest.approx(0.010, rel=2e-3)
    assert measure.tone_amplitude(time, value, 300e6, 10 * NS, 190 * NS) == pytest.approx(0.020, rel=2e-3)
    assert measure.tone_amplitude(time, value, 200e6, 13.7 * NS, 187.2 * NS) < 1e-4


@pytest.mark.parametrize("frequency, start, stop", [
    (100e6, 10 * NS, 19 * NS),
    (100e6, 150 * NS, 250 * NS),
    (100e6, 50 * NS, 40 * NS),
    (0, 10 * NS, 100 * NS),
    (NAN, 10 * NS, 100 * NS),
])
def test_tone_amplitude_rejects_bad_window(frequency, start, stop):
    time, value = uneven_record()
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, value, frequency, start, stop)


# SPUR

def test_spur_level():
    assert measure.spur_dbc(1e-3, 1e9, 100e6) == pytest.approx(20 * math.log10(5e-3), abs=1e-9)
    assert measure.spur_dbc(1e-3, 1e9, 100e6) == pytest.approx(-46.0206, abs=1e-4)
    assert measure.spur_dbc(1e-3, -1e9, 100e6) == pytest.approx(-46.0206, abs=1e-4)


@pytest.mark.parametrize("ripple, gain, reference", [
    (0, 1e9, 100e6),
    (-1e-3, 1e9, 100e6),
    (1e-3, 0, 100e6),
    (1e-3, 1e9, 0),
    (NAN, 1e9, 100e6),
])
def test_spur_rejects_bad_input(ripple, gain, reference):
    with pytest.raises(ValueError):
        measure.spur_dbc(ripple, gain, reference)


# POWER

POWER_TIME = np.array([0, 4, 10]) * NS
DELIVERING = np.array([0, -0.8e-3, -2e-3])


def test_power_of_a_delivering_supply_is_positive():
    assert measure.mean_power(POWER_TIME, DELIVERING, 1.5, 0, 10 * NS) == pytest.approx(1.5e-3, rel=1e-12)
    absorbing = measure.mean_power(POWER_TIME, -DELIVERING, 1.5, 0, 10 * NS)
    assert absorbing == pytest.approx(-1.5e-3, rel=1e-12)


def test_power_window_between_samples():
    assert measure.mean_power(POWER_TIME, DELIVERING, 1.5, 2 * NS, 7 * NS) == pytest.approx(1.35e-3, rel=1e-12)


def test_power_with_a_supply_waveform():
    volts = np.array([1.5, 1.5, 1.5])
    assert measure.mean_power(POWER_TIME, DELIVERING, volts, 0, 10 * NS) == pytest.approx(1.5e-3, rel=1e-12)


def test_power_of_a_current_pulse():
    time = np.array([0, 1, 1.01, 2.01, 2.02, 10]) * NS
    current = np.array([0, 0, -10e-3, -10e-3, 0, 0])
    expected = 1.8 * 10e-3 * 1.01 / 10
    assert measure.mean_power(time, current, 1.8, 0, 10 * NS) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("current, volts, start, stop", [
    (DELIVERING, 1.5, 5 * NS, 5 * NS),
    (DELIVERING, 1.5, -1 * NS, 5 * NS),
    (DELIVERING, 1.5, 0, 11 * NS),
    (np.array([0, NAN, -2e-3]), 1.5, 0, 10 * NS),
    (DELIVERING[:2], 1.5, 0, 4 * NS),
    (DELIVERING, np.array([1.5, 1.5]), 0, 10 * NS),
    (DELIVERING, NAN, 0, 10 * NS),
])
def test_power_rejects_bad_input(current, volts, start, stop):
    with pytest.raises(ValueError):
        measure.mean_power(POWER_TIME, current, volts, start, stop)


# WORST ENTRY

@pytest.mark.parametrize("values, expected", [
    ({"ph0": 9.0, "ph1": 1.0, "ph2": 4.0}, ("ph0", 9.0)),
    ({"ph0": 1.0, "ph1": 4.0, "ph2": 9.0}, ("ph2", 9.0)),
    ({"ph0": 3.0, "ph1": 5.0, "ph2": -7.0}, ("ph1", 5.0)),
    ({"ph0": 4.0, "ph1": 4.0}, ("ph0", 4.0)),
])
def test_worst_of_picks_largest(values, expected):
    assert measure.worst_of(values) == expected


@pytest.mark.parametrize("values", [{}, None, {"ph0": 1.0, "ph1": NAN}, {"ph0": None}])
def test_worst_of_rejects_bad_input(values):
    with pytest.raises(ValueError):
        measure.worst_of(values)


# MEAN OF A NODE

def test_mean_value_of_a_kick_within_its_cycle():
    # A 3 mV kick held for 2 ns of a 10 ns cycle on 745 mV averages 745.6 mV; a ramp averages its middle.
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9, 3e-9 + 1e-15, 10e-9])
    value = np.array([0.745, 0.745, 0.748, 0.748, 0.745, 0.745])
    assert measure.mean_value(time, value, 0.0, 10e-9) == pytest.approx(0.7456, abs=1e-9)
    assert measure.mean_value([0.0, 1.0], [0.0, 2.0], 0.25, 0.75) == pytest.approx(1.0)


@pytest.mark.parametrize("start, stop", [(0.5, 0.5), (0.8, 0.2), (-0.1, 0.5), (0.5, 1.1), (None, 0.5)])
def test_mean_value_rejects_a_bad_span(start, stop):
    with pytest.raises(ValueError):
        measure.mean_value([0.0, 1.0], [0.0, 2.0], start, stop)
