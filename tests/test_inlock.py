import math

import numpy as np
import pytest

from quasp import inlock

PS = 1e-12
NS = 1e-9
NAN = float("nan")

REF = np.arange(1, 13) * 10 * NS
PH0 = np.arange(1, 12 * 8 + 8) * 1.25 * NS - 0.4 * NS
FB = REF + 20 * PS


# START

def test_fast_ring_steps_vctrl_up_on_a_falling_gain():
    # 1000 ppm fast at 800 MHz on -2000 MHz/V: 0.4 mV up.
    assert inlock.start_step(800.8e6, 800e6, -2000e6) == pytest.approx(0.4e-3, rel=1e-9)


def test_slow_ring_steps_vctrl_down_twice_as_far_for_twice_the_error():
    assert inlock.start_step(798.4e6, 800e6, -2000e6) == pytest.approx(-0.8e-3, rel=1e-9)


def test_ring_on_target_takes_no_step():
    assert inlock.start_step(800e6, 800e6, -2000e6) == 0


@pytest.mark.parametrize("frequency, target, gain", [
    (800e6, 800e6, 0), (NAN, 800e6, -2e9), (800e6, -800e6, -2e9), (0, 800e6, -2e9), ("fast", 800e6, -2e9),
])
def test_start_step_rejects_bad_inputs(frequency, target, gain):
    with pytest.raises((ValueError, TypeError)):
        inlock.start_step(frequency, target, gain)


def test_fast_ring_edges_move_later_at_the_target():
    # 1000 ppm fast: 8 cycles from the first edge take 8 ps longer at the target.
    edges = 0.4 * NS + np.arange(3) * 10 * NS
    moved = inlock.at_target(edges, edges[0], 800.8e6, 800e6)
    assert moved == pytest.approx(edges + np.arange(3) * 10 * PS, abs=1e-15)


def test_slow_ring_edges_move_earlier_and_the_first_stays():
    moved = inlock.at_target([1 * NS, 21 * NS], 1 * NS, 798.4e6, 800e6)
    assert moved == pytest.approx([1 * NS, 21 * NS - 40 * PS], abs=1e-15)


@pytest.mark.parametrize("edges, first, frequency, target", [
    (None, 0, 800e6, 800e6), ([], 0, 800e6, 800e6), ([1 * NS, NAN], 0, 800e6, 800e6), ([1 * NS], NAN, 800e6, 800e6),
    ([1 * NS], 0, 0, 800e6), ([1 * NS], 0, 800e6, -800e6),
])
def test_at_target_rejects_bad_inputs(edges, first, frequency, target):
    with pytest.raises((ValueError, TypeError)):
        inlock.at_target(edges, first, frequency, target)


# COUNT

def test_locked_edges_count_right():
    assert inlock.count_right(REF, PH0, FB, 8) == 1


def test_counts_per_cycle():
    assert list(inlock.cycle_counts(REF, PH0)) == [8] * REF.size
    assert list(inlock.cycle_counts(REF, FB)) == [1] * REF.size


def test_edge_on_a_boundary_counts_once():
    # Whole numbers keep the boundaries exact: reference edges 8 apart, ph0 edges on every integer.
    ref = np.arange(1, 10) * 8.0
    counts = inlock.cycle_counts(ref, np.arange(0, 90) * 1.0)
    assert list(counts) == [8] * ref.size


def test_missing_ph0_edge_fails():
    assert inlock.count_right(REF, np.delete(PH0, 40), FB, 8) == 0


def test_extra_fb_edge_fails():
    assert inlock.count_right(REF, PH0, np.sort(np.append(FB, REF[5] + 3 * NS)), 8) == 0


def test_missing_fb_edge_fails():
    assert inlock.count_right(REF, PH0, np.delete(FB, 3), 8) == 0


def test_fast_ring_fails():
    ph0 = np.arange(1, 12 * 9 + 9) * (10 * NS / 9) - 0.4 * NS
    assert inlock.count_right(REF, ph0, FB, 8) == 0


def test_feedback_at_half_rate_fails():
    assert inlock.count_right(REF, PH0, FB[::2], 8) == 0


@pytest.mark.parametrize("ref, ph0, fb, divide", [
    ([], PH0, FB, 8),
    ([10 * NS], PH0, FB, 8),
    (REF[::-1], PH0, FB, 8),
    (REF, [NAN, 1 * NS], FB, 8),
    (REF, PH0, None, 8),
    (REF, PH0, FB, 0),
    (REF, PH0, FB, 8.5),
])
def test_count_rejects_bad_input(ref, ph0, fb, divide):
    with pytest.raises(ValueError):
        inlock.count_right(ref, ph0, fb, divide)


# CORRECTION

def test_late_reference_corrected():
    assert inlock.corrected(2 * PS, -148 * PS, -60 * PS, 150 * PS)


def test_early_reference_corrected():
    assert inlock.corrected(-60 * PS, 240 * PS, 90 * PS, -300 * PS)


def test_growing_error_is_not_corrected():
    assert not inlock.corrected(2 * PS, -148 * PS, -160 * PS, 150 * PS)


def test_jump_of_the_wrong_sign_fails():
    assert not inlock.corrected(2 * PS, 152 * PS, 60 * PS, 150 * PS)


def test_step_that_did_not_show_fails():
    assert not inlock.corrected(2 * PS, -40 * PS, -10 * PS, 150 * PS)


@pytest.mark.parametrize("before, first, last, step", [
    (0, -150 * PS, -60 * PS, 0),
    (None, -150 * PS, -60 * PS, 150 * PS),
    (0, NAN, -60 * PS, 150 * PS),
])
def test_corrected_rejects_bad_input(before, first, last, step):
    with pytest.raises(ValueError):
        inlock.corrected(before, first, last, step)


@pytest.mark.parametrize("before, after, step, right", [
    (0.790, 0.795, 150 * PS, True),
    (0.795, 0.790, 150 * PS, False),
    (0.795, 0.790, -300 * PS, True),
    (0.790, 0.795, -300 * PS, False),
])
def test_control_moves_against_the_ring(before, after, step, right):
    assert inlock.moved_right(before, after, step) is right


def test_moved_right_rejects_zero_step():
    with pytest.raises(ValueError):
        inlock.moved_right(0.79, 0.80, 0)


# SEQUENCER

CAL = 2 * NS + 20 * NS * np.arange(9)
LAG = 150 * PS


def in_ns(changes):
    return [(round(time / NS, 6), level) for time, level in changes]


def test_two_decisions_follow_the_sequencer():
    controls = inlock.sequencer_controls(CAL, (1, 2), LAG)
    assert in_ns(controls["sel1"]) == [(0, 0), (2.15, 1), (72.15, 0)]
    assert in_ns(controls["sel2"]) == [(0, 0), (82.15, 1), (152.15, 0)]
    assert in_ns(controls["dsc_reset"]) == [(0, 1), (22.15, 0), (82.15, 1), (102.15, 0), (162.15, 1)]
    assert in_ns(controls["dsc_run"]) == [(0, 0), (22.15, 1), (62.15, 0), (102.15, 1), (142.15, 0)]
    assert in_ns(controls["dsc_swap"]) == [(0, 0), (42.15, 1), (82.15, 0), (122.15, 1), (162.15, 0)]
    assert all(controls[f"sel{line}"] == [(0, 0)] for line in (0, 3, 4, 5, 6, 7))


def test_latch_comes_on_the_falling_edge_after_e3():
    # cmp_clk rises half a cal_clk period after e3, not at e3, and falls at e4.
    controls = inlock.sequencer_controls(CAL, (1, 2), LAG)
    assert in_ns(controls["cmp_clk"]) == [(0, 0), (72.15, 1), (82.15, 0), (152.15, 1), (162.15, 0)]


def test_decisions_take_the_triples_in_the_order_given():
    controls = inlock.sequencer_controls(CAL, (2, 1), LAG)
    assert in_ns(controls["sel2"])[1] == (2.15, 1)
    assert in_ns(controls["sel1"])[1] == (82.15, 1)


def test_idle_controls_hold_the_caps_in_reset():
    controls = inlock.idle_controls()
    assert controls["dsc_reset"] == [(0, 1)]
    assert all(controls[name] == [(0, 0)] for name in controls if name != "dsc_reset")


@pytest.mark.parametrize("edges, middles, lag", [
    (CAL[:8], (1, 2), LAG),
    (CAL[::-1], (1, 2), LAG),
    (CAL, (1, 1), LAG),
    (CAL, (1, 8), LAG),
    (CAL, (1, 2), -LAG),
    (np.where(CAL > 50 * NS, NAN, CAL), (1, 2), LAG),
])
def test_sequencer_rejects_bad_input(edges, middles, lag):
    with pytest.raises(ValueError):
        inlock.sequencer_controls(edges, middles, lag)


# SENSING

def test_right_signs_pass():
    assert inlock.sense_right([-15 * PS, 15 * PS], [0, 1], 5 * PS) == 1


def test_swapped_decisions_fail():
    assert inlock.sense_right([-15 * PS, 15 * PS], [1, 0], 5 * PS) == 0


def test_one_wrong_decision_fails_in_either_place():
    assert inlock.sense_right([-15 * PS, 15 * PS], [0, 0], 5 * PS) == 0
    assert inlock.sense_right([-15 * PS, 15 * PS], [1, 1], 5 * PS) == 0


def test_small_difference_fails():
    assert inlock.sense_right([-4 * PS, 15 * PS], [0, 1], 5 * PS) == 0
    assert inlock.sense_right([-15 * PS, 4.9 * PS], [0, 1], 5 * PS) == 0


@pytest.mark.parametrize("differences, decisions", [
    ([-15 * PS], [0, 1]),
    ([-15 * PS, 15 * PS], [0, 2]),
    ([NAN, 15 * PS], [0, 1]),
    ([], []),
])
def test_sense_rejects_bad_input(differences, decisions):
    with pytest.raises(ValueError):
        inlock.sense_right(differences, decisions, 5 * PS)


# SPUR

def test_spur_of_one_ripple():
    # 1 mV on vbp at -500 MHz/V is 500 kHz of deviation, a sideband of 500e3 / 2e8.
    assert inlock.spur_dbc([0, 1e-3], [4.2e9, -5e8], 1e8) == pytest.approx(20 * math.log10(2.5e-3), abs=0.01)


def test_spur_adds_deviations_in_magnitude():
    both = inlock.spur_dbc([0.5e-3, 1e-3], [4e9, -5e8], 1e8)
    assert both == pytest.approx(20 * math.log10((2e6 + 5e5) / 2e8), abs=0.01)


@pytest.mark.parametrize("amplitudes, gains, reference", [
    ([1e-3], [4e9, -5e8], 1e8),
    ([-1e-3, 1e-3], [4e9, -5e8], 1e8),
    ([0, 0], [4e9, -5e8], 1e8),
    ([1e-3, 1e-3], [4e9, -5e8], 0),
    ([1e-3, NAN], [4e9, -5e8], 1e8),
])
def test_spur_rejects_bad_input(amplitudes, gains, reference):
    with pytest.raises(ValueError):
        inlock.spur_dbc(amplitudes, gains, reference)
