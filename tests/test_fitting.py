import numpy as np
import pytest

from quasp.fitting import crossing_point, edge_delays, mean_overlap, pulses, pump_window, slope


def square(time, rises, width):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + width)] = 1.0
    return value


# PULSES

def test_pulses_of_a_known_train():
    time = np.arange(0, 100e-9, 10e-12)
    found = pulses(time, square(time, [10e-9, 40e-9], 2e-9), 0.5)
    assert found.shape == (2, 2)
    assert found[0, 0] == pytest.approx(10e-9, abs=10e-12)
    assert found[0, 1] - found[0, 0] == pytest.approx(2e-9, abs=20e-12)


def test_an_unfinished_pulse_is_left_out():
    time = np.arange(0, 20e-9, 10e-12)
    assert pulses(time, square(time, [5e-9, 18e-9], 5e-9), 0.5).shape == (1, 2)


def test_overlap_of_known_pulses():
    up = [(10e-9, 10.3e-9), (20e-9, 20.3e-9)]
    dn = [(10.1e-9, 10.3e-9), (20.1e-9, 20.3e-9)]
    assert mean_overlap(up, dn) == pytest.approx(200e-12)
    assert mean_overlap(dn, up) == pytest.approx(200e-12)


def test_overlap_with_unequal_cycles_is_the_mean():
    up = [(10e-9, 10.2e-9), (20e-9, 20.4e-9)]
    dn = [(10e-9, 10.2e-9), (20e-9, 20.4e-9)]
    assert mean_overlap(up, dn) == pytest.approx(300e-12)


def test_a_pulse_with_no_partner_fails():
    with pytest.raises(ValueError):
        mean_overlap([(10e-9, 10.2e-9), (20e-9, 20.2e-9)], [(10e-9, 10.2e-9)])
    with pytest.raises(ValueError):
        mean_overlap([], [(10e-9, 10.2e-9)])


# DELAYS

def test_delays_from_the_latest_input_edge():
    inputs = np.array([0.0, 1.25e-9, 2.5e-9, 3.75e-9])
    outputs = np.array([0.4e-9, 2.9e-9])
    assert np.allclose(edge_delays(inputs, outputs), [0.4e-9, 0.4e-9])


def test_an_output_before_every_input_fails():
    with pytest.raises(ValueError):
        edge_delays([1e-9, 2e-9], [0.5e-9, 1.5e-9])


def test_garbled_edges_fail():
    with pytest.raises(ValueError):
        edge_delays([2e-9, 1e-9], [3e-9])
    with pytest.raises(ValueError):
        edge_delays(None, [3e-9])


# LINES

def test_slope_of_a_line():
    assert slope([0.7, 0.8, 0.9], [3.0, 2.0, 1.0]) == pytest.approx(-10.0)


def test_slope_needs_spread_and_equal_lengths():
    with pytest.raises(ValueError):
        slope([1.0, 1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        slope([1.0, 2.0], [1.0])


def test_crossing_between_and_beyond_points():
    points = [(0.78, 820e6), (0.80, 780e6)]
    assert crossing_point(points, 800e6) == pytest.approx(0.79)
    assert crossing_point(points[::-1], 760e6) == pytest.approx(0.81)


def test_crossing_uses_the_two_nearest_points():
    points = [(0.5, 2000e6), (0.78, 820e6), (0.80, 780e6)]
    assert crossing_point(points, 800e6) == pytest.approx(0.79)


def test_crossing_needs_two_distinct_points():
    with pytest.raises(ValueError):
        crossing_point([(0.8, 800e6)], 800e6)
    with pytest.raises(ValueError):
        crossing_point([(0.8, 800e6), (0.9, 800e6)], 790e6)


# PUMP WINDOW

def window_case():
    """Matched 10 uA pumps whose down side falls 8% below 0.3 V and both 12% above 1.5 V."""
    voltage = np.round(np.arange(0.0, 1.801, 0.01), 4)
    up = np.full(voltage.size, 10e-6)
    down = np.full(voltage.size, 10e-6)
    down[voltage < 0.3] = 9.2e-6
    up[voltage > 1.5] = 8.8e-6
    down[voltage > 1.5] = 8.8e-6
    return voltage, up, down


def test_window_ends_at_the_match_and_the_spread():
    voltage, up, down = window_case()
    assert pump_window(voltage, [(up, down)], 0.8, 0.10, 0.05) == pytest.approx((0.3, 1.5))
    assert pump_window(voltage, [(down, up)], 0.8, 0.10, 0.05) == pytest.approx((0.3, 1.5))


def test_a_looser_spread_opens_the_top():
    voltage, up, down = window_case()
    with pytest.raises(ValueError):
        pump_window(voltage, [(up, down)], 0.8, 0.15, 0.05)


def test_a_looser_match_opens_the_bottom():
    voltage, up, down = window_case()
    with pytest.raises(ValueError):
        pump_window(voltage, [(up, down)], 0.8, 0.10, 0.09)


def test_window_is_the_narrowest_of_the_pumps():
    voltage, up, down = window_case()
    other_up = np.where(voltage > 1.2, 5e-6, 20e-6)
    other_down = np.full(voltage.size, 20e-6)
    assert pump_window(voltage, [(up, down), (other_up, other_down)], 0.8, 0.10, 0.05) == pytest.approx((0.3, 1.2))
    assert pump_window(voltage, [(other_up, other_down), (up, down)], 0.8, 0.10, 0.05) == pytest.approx((0.3, 1.2))


def test_window_fails_at_a_bad_centre_or_an_open_end():
    voltage, up, down = window_case()
    with pytest.raises(ValueError):
        pump_window(voltage, [(up, down)], 1.7, 0.10, 0.05)
    with pytest.raises(ValueError):
        pump_window(voltage, [(np.full(voltage.size, 1e-5), np.full(voltage.size, 1e-5))], 0.8, 0.10, 0.05)
    with pytest.raises(ValueError):
        pump_window(voltage, [(up, down[:-1])], 0.8, 0.10, 0.05)
