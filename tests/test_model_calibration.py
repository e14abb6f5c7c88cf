import math
import re
from pathlib import Path

import numpy as np
import pytest

from quasp.model import (LIMIT_RESET, Calibration, PhaseMap, SelfTest, Sensor, calibrate, decide, largest_step,
                         limit_steps, offset_bits, offset_value, search_offset, self_test)

LSB = 2.5
LARGEST_STEP = 0.36
LIMIT = limit_steps(LARGEST_STEP)
RTL = Path(__file__).resolve().parent.parent / "rtl"
TRIMS = PhaseMap.linear([0.0] * 8, LSB).trim_ps
RESET = [8] * 8


def spaced(spacings):
    return PhaseMap.from_spacings(spacings, TRIMS)


MISMATCH = PhaseMap.linear([0.0, 3.1, -2.4, 1.7, 4.2, -3.3, 0.8, -1.9], LSB)


# DECISIONS

@pytest.mark.parametrize("late, expected", [(5.0, 1), (-5.0, 0)])
def test_decision_says_a_late_phase(late, expected):
    positions = [0.0] * 8
    positions[3] = late
    phase_map = PhaseMap.linear(positions, LSB)
    assert phase_map.difference(RESET, 3) == pytest.approx(2 * late)
    assert decide(phase_map, Sensor(0.0, 0.28), RESET, 0, 3) == expected
    assert decide(phase_map, Sensor(0.0, 0.28), RESET, 0, 4) == 1 - expected


def test_offset_code_moves_the_reading_by_its_step():
    phase_map = PhaseMap.linear([0.0] * 8, LSB)
    sensor = Sensor(-1.0, 0.25)
    assert decide(phase_map, sensor, RESET, 3, 2) == 0
    assert decide(phase_map, sensor, RESET, 5, 2) == 1
    assert sensor.reading(0.0, -4) == pytest.approx(-2.0)


def test_higher_code_moves_the_phase_earlier():
    assert PhaseMap.linear([0.0] * 8, LSB).positions([8, 10, 8, 8, 8, 8, 8, 6])[[1, 7]] == pytest.approx([-5, 5])


@pytest.mark.parametrize("value, bits", [(0, 0x00), (5, 0x05), (-1, 0x81), (127, 0x7F), (-127, 0xFF)])
def test_offset_sign_and_magnitude(value, bits):
    assert offset_bits(value) == bits
    assert offset_value(bits) == value


def test_offset_out_of_range_fails():
    assert offset_value(0x80) == 0
    with pytest.raises(ValueError):
        offset_bits(128)
    with pytest.raises(ValueError):
        offset_value(0x100)


# CALIBRATION

def test_shared_offset_with_the_servo_off_bends_the_spacings_into_a_ramp():
    # With sensing noise the trims average over their dither and settle where every reading
    # is zero, so s_(k-1) - s_k = -delta and the spacings run (k - 3.5) delta.
    phase_map = PhaseMap.linear([0.0] * 8, LSB)
    off = calibrate(phase_map, Sensor(2.0, 0.28, noise_ps=2.0), servo=False, seed=2)
    assert off.mean_spacing_ps == pytest.approx([(k - 3.5) * 2.0 for k in range(8)], abs=0.75)
    assert off.offset_range == (0, 0)
    on = calibrate(phase_map, Sensor(2.0, 0.28, noise_ps=2.0), servo=True, seed=2)
    assert np.max(np.abs(on.mean_spacing_ps)) < 0.5
    assert on.offset_range[0] < -2.0 / 0.28 < on.offset_range[1]


def test_calibration_converges_from_a_mismatch_map():
    result = calibrate(MISMATCH, Sensor(-3.0, 0.28))
    assert result.untrimmed_ps == pytest.approx(7.5)
    assert result.worst_ps <= 2 * LSB
    assert not result.cal_fail
    assert min(result.end_stop_distance) >= 3
    assert 0 < result.offset_range[0] <= result.offset_range[1] <= 3.0 / 0.28 + 1


def test_trim_writes_land_at_decision_k_plus_2_and_the_offset_at_the_next():
    result = calibrate(MISMATCH, Sensor(-3.0, 0.28))
    decisions = result.decisions
    steps = [decision for decision in decisions if decision.step and decision.lands is not None]
    assert any(decision.k > 0 for decision in steps) and any(decision.k == 0 for decision in steps)
    for decision in steps[:-2]:
        if decision.k == 0:
            assert decision.lands == decision.index + 1
            assert decisions[decision.index + 1].offset == max(-127, min(127, decision.offset - decision.step))
        else:
            k = decision.k
            assert decision.lands == decision.index + 2
            assert decisions[decision.index + 1].trims[k] == decision.trims[k]
            assert decisions[decision.index + 2].trims[k] == max(0, min(15, decision.trims[k] + decision.step))


def test_the_filter_steps_after_two_net_decisions_of_one_sign():
    positions = [0.0] * 8
    positions[2] = 6.0
    calibration = Calibration(PhaseMap.linear(positions, LSB), Sensor(0.0, 0.28))
    first = calibration.round()
    second = calibration.round()
    assert first[2].cmp == 1 and first[2].step == 0
    assert second[2].cmp == 1 and second[2].step == 1 and second[2].lands == 12
    assert second[3].trims[2] == 8 and second[4].trims[2] == 9


def test_a_phase_beyond_the_trim_range_sets_cal_fail_after_16_rounds():
    positions = [0.0] * 8
    positions[4] = 30.0
    calibration = Calibration(PhaseMap.linear(positions, LSB), Sensor(0.0, 0.28))
    rounds_at_stop = None
    for count in range(80):
        decisions = calibration.round()
        if rounds_at_stop is None and decisions[-1].trims[4] == 15:
            rounds_at_stop = count
        if calibration.cal_fail:
            break
    assert rounds_at_stop is not None
    assert calibration.cal_fail
    assert count - rounds_at_stop == 16
    result = calibrate(PhaseMap.linear(positions, LSB), Sensor(0.0, 0.28))
    assert result.cal_fail and result.end_stop_distance[3] == 0


# SELF-TEST

def test_limit_register_counts_steps():
    assert LIMIT == 33
    assert limit_steps(0.3) == 40
    with pytest.raises(ValueError):
        limit_steps(0.0)


def test_largest_step_over_the_corners():
    assert largest_step() == 0.3623
    assert LIMIT_RESET == 33
    assert largest_step(800e6) == 0.2776
    assert limit_steps(largest_step(800e6)) == 43


@pytest.mark.parametrize("order", [1, -1])
def test_largest_step_of_unequal_corners_in_both_orders(order):
    steps = dict(list({("slow", 800e6): 0.24, ("fast", 800e6): 0.28, ("fast", 600e6): 0.37}.items())[::order])
    assert largest_step(800e6, steps) == 0.28
    assert largest_step(None, steps) == 0.37


@pytest.mark.parametrize("frequency, steps", [(700e6, None), (800e6, {}), (None, {})])
def test_largest_step_of_an_unmeasured_frequency_fails(frequency, steps):
    with pytest.raises(ValueError):
        largest_step(frequency, steps)


@pytest.mark.parametrize("source", ["qsp_ctrl.sv", "qsp_regs.sv"])
def test_the_logic_resets_the_limit_to_the_models_value(source):
    found = re.findall(r"LIMIT_RESET\s*=\s*8'd(\d+)", (RTL / source).read_text())
    assert found == [str(LIMIT_RESET)]


@pytest.mark.parametrize("difference, code", [(5.0, -14), (-5.0, 13)])
def test_search_finds_the_crossing(difference, code):
    positions = [0.0] * 8
    positions[3] = difference / 2
    value, trials = search_offset(PhaseMap.linear(positions, LSB), Sensor(0.0, LARGEST_STEP), RESET, 3)
    assert value == code
    assert trials[0] == (0, int(difference > 0))
    assert len(trials) == 8 and all(-127 <= tried <= 127 for tried, _ in trials)


@pytest.mark.parametrize("offset", [0.0, 1.0, -2.3])
def test_triangle_map_fails(offset):
    result = self_test(spaced([14, 7, 0, -7, -14, -7, 0, 7]), Sensor(offset, LARGEST_STEP), RESET, LIMIT)
    assert result.test_fail
    assert result.errors == (39, 20, 0, -20, -39, -20, 0, 20)
    assert sum(result.errors_64ths) == 0


def test_13_ps_cosine_fails():
    cosine = [13 * math.cos(2 * math.pi * k / 8) for k in range(8)]
    result = self_test(spaced(cosine), Sensor(0.7, LARGEST_STEP), RESET, LIMIT)
    assert result.test_fail and not any(result.saturated)
    assert result.errors_ps(LARGEST_STEP) == pytest.approx(cosine, abs=LARGEST_STEP)


def test_alternating_6_ps_passes():
    result = self_test(spaced([6, -6] * 4), Sensor(-1.2, LARGEST_STEP), RESET, LIMIT)
    assert not result.test_fail
    assert result.errors_ps(LARGEST_STEP) == pytest.approx([6, -6] * 4, abs=LARGEST_STEP)


def test_neighbours_at_plus_and_minus_12_ps_pass():
    result = self_test(spaced([0, 0, 0, 12, -12, 0, 0, 0]), Sensor(1.0, LARGEST_STEP), RESET, LIMIT)
    assert not result.test_fail and not any(result.saturated)
    assert result.errors[3:5] == (33, -33)


def test_dithering_calibrated_part_passes():
    sensor = Sensor(-3.0, LARGEST_STEP)
    calibrated = calibrate(MISMATCH, sensor)
    for decision in calibrated.decisions[-8:]:
        assert not self_test(MISMATCH, sensor, decision.trims, LIMIT).test_fail


def reading(errors_64ths):
    return SelfTest((0,) * 8, (False,) * 8, tuple(errors_64ths), (0,) * 8, LIMIT, False)


@pytest.mark.parametrize("worst", [1, 6])
def test_disagreement_takes_the_worst_spacing_in_steps(worst):
    # The read errors are 2 steps high on one spacing and 1.5 low on another, at a 0.25 ps step.
    errors = [0] * 8
    true = np.zeros(8)
    other = 7 - worst
    errors[worst], true[worst] = 3 * 64, 0.25
    errors[other], true[other] = -64, 0.125
    assert reading(errors).disagreement(true, 0.25) == pytest.approx(2.0)
    errors[other] = -3 * 64
    assert reading(errors).disagreement(true, 0.25) == pytest.approx(3.5)


@pytest.mark.parametrize("true, step", [(np.zeros(7), 0.25), (np.full(8, np.nan), 0.25), (np.zeros(8), 0.0),
                                        (None, 0.25)])
def test_disagreement_with_a_garbled_map_fails(true, step):
    with pytest.raises((ValueError, TypeError)):
        reading([0] * 8).disagreement(true, step)


def test_saturating_search_fails():
    result = self_test(spaced([1, -1] * 4), Sensor(50.0, LARGEST_STEP), RESET, LIMIT)
    assert all(result.saturated)
    assert result.codes == (-128,) * 8
    assert result.test_fail
    result = self_test(spaced([1, -1] * 4), Sensor(-50.0, LARGEST_STEP), RESET, LIMIT)
    assert result.codes == (127,) * 8 and result.test_fail
