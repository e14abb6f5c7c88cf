import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trimstep  # noqa: E402
from ring_waves import ramp_wave, ring_stages  # noqa: E402
from quasp.model.calibration import TRIM_RESET  # noqa: E402

PS = 1e-12
NS = 1e-9
PERIOD = trimstep.PERIOD
VDD = 1.8


# SCHEDULE

def test_reset_code_follows_the_model():
    assert [(old, new) for old, new, _ in trimstep.STEPS[:4]] == [
        (TRIM_RESET, TRIM_RESET - 1), (TRIM_RESET, TRIM_RESET - 1), (TRIM_RESET - 1, TRIM_RESET),
        (TRIM_RESET - 1, TRIM_RESET)]


def test_every_step_in_each_bit_order_at_two_offsets():
    steps = trimstep.STEPS
    assert len(steps) == 8 and steps[:4] == steps[4:]
    assert sorted(steps[:4]) == sorted({(old, new, first) for old, new, _ in steps for first in (True, False)})


def test_the_deck_steps_as_the_bench_reads():
    """The deck's CODE STEPS, with stepped=1, must match STEPS buffer by buffer."""
    text = re.sub(r"\n\+", " ", trimstep.DECK.read_text())
    found = re.findall(r"^xcode(\d) .* from=\{stepped \? (reset(?:-1)?) : base(?:\+\d)?\} "
                       r"to=\{stepped \? (reset(?:-1)?) : base(?:\+\d)?\}\s+at=\{first(?:\+(\d)\*spacing|\+spacing)?\} "
                       r"lead=(\d)", text, re.MULTILINE)
    assert len(found) == trimstep.BUFFERS
    code = {"reset": TRIM_RESET, "reset-1": TRIM_RESET - 1}
    for buffer, old, new, multiple, lead in found:
        buffer = int(buffer)
        assert (code[old], code[new], lead == "1") == trimstep.STEPS[buffer]
        spacings = int(multiple or (1 if buffer == 1 else 0))
        assert trimstep.FIRST_STEP + spacings * trimstep.SPACING == pytest.approx(trimstep.step_time(buffer), abs=1e-18)


def test_steps_come_after_the_static_window_and_end_in_the_run():
    times = [trimstep.step_time(buffer) for buffer in range(trimstep.BUFFERS)]
    assert times[0] >= trimstep.STATIC_STOP
    assert np.all(np.diff(times) >= trimstep.SPACING * 0.999)
    assert trimstep.STEP_STOP >= times[-1] + (trimstep.WATCH + 1) * PERIOD


def test_each_step_comes_in_both_cycles_of_the_tspc_stage():
    for buffer in range(4):
        cycles = [round((trimstep.step_time(index) - trimstep.FIRST_STEP) / PERIOD) for index in (buffer, buffer + 4)]
        assert cycles[0] % 2 != cycles[1] % 2


# EDGES

def ring_plot(delays, cycles=8):
    """Ring stages whose differential rises at stage * T/8, and each buffer's output delays[k] after
    its own crossing (buffers 4 to 7 read their stage's differential inverted)."""
    time = np.arange(0, cycles * PERIOD, 1 * PS)
    plot = ring_stages(time, PERIOD)
    for buffer in range(8):
        first = buffer * PERIOD / 8 + delays[buffer]
        rises = first + PERIOD * np.arange(-1, cycles)
        plot[f"v(ph{buffer})"] = ramp_wave(time, rises, rises + PERIOD / 2, VDD)
    return plot


def test_each_buffer_reads_its_own_crossing():
    known = np.array([550, 552, 554, 556, 558, 560, 562, 564]) * PS
    plot = ring_plot(known)
    for buffer in range(8):
        crossings, values = trimstep.delays(*trimstep.buffer_edges(plot, buffer, VDD), 7 * PERIOD)
        assert crossings[0] == pytest.approx(buffer * PERIOD / 8, abs=0.5 * PS)
        assert values == pytest.approx(np.full(values.size, known[buffer]), abs=0.05 * PS)


def test_an_output_edge_missing_fails():
    plot = ring_plot(np.full(8, 550 * PS))
    plot["v(ph3)"][(plot["time"] > 3 * PERIOD) & (plot["time"] < 4.5 * PERIOD)] = 0.0
    with pytest.raises(ValueError, match="within a period"):
        trimstep.delays(*trimstep.buffer_edges(plot, 3, VDD), 7 * PERIOD)


def test_mean_takes_the_first_edges_from_start():
    crossings = np.arange(6) * NS
    values = np.array([1, 2, 3, 4, 5, 6]) * PS
    assert trimstep.mean_of_edges(crossings, values, 1.5 * NS, 2, "case") == pytest.approx(3.5 * PS, abs=1e-18)
    with pytest.raises(ValueError, match="need 4"):
        trimstep.mean_of_edges(crossings, values, 2.5 * NS, 4, "case")


# STATIC CODES

def linear_table(lsb=3 * PS, top=560 * PS):
    return top - lsb * np.arange(16)


def test_table_takes_low_codes_then_high():
    table = trimstep.code_table(list(range(8)), list(range(8, 16)))
    assert list(table) == list(range(16))
    with pytest.raises(ValueError, match="need 8"):
        trimstep.code_table(list(range(7)), list(range(8)))
    with pytest.raises(ValueError, match="finite"):
        trimstep.code_table([np.nan] + list(range(7)), list(range(8)))


def test_linear_table_gives_its_lsb_and_no_dnl():
    lsb, dnl = trimstep.step_figures(linear_table(3 * PS))
    assert lsb == pytest.approx(3 * PS, abs=1e-18)
    assert dnl == pytest.approx(0.0, abs=1e-9)


def test_one_wide_step_gives_its_dnl():
    table = linear_table(2 * PS)
    table[6:] -= 1.5 * PS
    lsb, dnl = trimstep.step_figures(table)
    assert lsb == pytest.approx(2.1 * PS, abs=1e-18)
    assert dnl == pytest.approx((3.5 - 2.1) / 2.1, rel=1e-9)


def test_a_rising_table_fails():
    with pytest.raises(ValueError, match="does not fall"):
        trimstep.step_figures(linear_table()[::-1])


def test_a_short_table_fails():
    with pytest.raises(ValueError, match="need 16"):
        trimstep.step_figures(linear_table()[:15])


def test_reach_on_each_side_of_the_reset_code():
    table = linear_table(3 * PS)
    table[:4] += np.array([6, 4, 2, 1]) * PS
    late, early = trimstep.reach(table, 8)
    assert late == pytest.approx(30 * PS, abs=1e-18)
    assert early == pytest.approx(21 * PS, abs=1e-18)
    with pytest.raises(ValueError, match="between the ends"):
        trimstep.reach(linear_table()[::-1], 8)


# CODE STEPS

def test_excess_past_either_end_in_both_orders():
    values = np.array([470, 470, 473, 471, 470.5, 470, 470, 469.2, 470, 470]) * PS
    for ends in ((470 * PS, 471 * PS), (471 * PS, 470 * PS)):
        assert trimstep.excess(values, *ends) == (pytest.approx(2 * PS, abs=1e-18), 2)
        assert trimstep.excess(values[5:], *ends) == (pytest.approx(0.8 * PS, abs=1e-18), 2)


def test_excess_against_a_position_for_each_value():
    values = np.array([470.1, 470.9, 470.1, 471.3]) * PS
    old = np.array([470.0, 470.2, 470.0, 470.2]) * PS
    assert trimstep.excess(values, old, old + 1 * PS) == (pytest.approx(0.1 * PS, abs=1e-18), 3)


def test_excess_inside_the_ends_is_zero():
    assert trimstep.excess(np.array([470, 470.5, 471, 471]) * PS, 470 * PS, 471 * PS)[0] == 0


def test_excess_without_an_edge_fails():
    with pytest.raises(ValueError, match="no edge"):
        trimstep.excess([], 0, 1 * PS)


def step_trace(old, new, bump, at=3):
    """A buffer's delays by cycle, stepping from old to new after cycle 5, with bump added at the
    at-th edge after the step."""
    values = np.full(20, old)
    values[6:] = new
    values[6 + at] += bump
    crossings = np.arange(20) * PERIOD
    return crossings, values, 5 * PERIOD + old + 10 * PS


@pytest.mark.parametrize("old, new", [(553 * PS, 550 * PS), (550 * PS, 553 * PS)])
def test_step_move_past_the_old_position_in_either_direction(old, new):
    bump = 1.4 * PS if old > new else -1.4 * PS
    crossings, values, change = step_trace(old, new, bump)
    # a step away from old by bump, then back past new, reads the bump against old's side
    values[6] = old + bump
    moved, start, end = trimstep.step_move(crossings, values, change, new - old, 0.3 * PS, "case")
    assert moved == pytest.approx(1.4 * PS, abs=1e-18)
    assert (start, end) == (pytest.approx(old, abs=1e-18), pytest.approx(new, abs=1e-18))


def test_step_move_past_the_new_position():
    crossings, values, change = step_trace(553 * PS, 550 * PS, -0.6 * PS)
    moved, _, _ = trimstep.step_move(crossings, values, change, -3 * PS, 0.3 * PS, "case")
    assert moved == pytest.approx(0.6 * PS, abs=1e-18)


def test_step_move_takes_new_from_the_shift_not_the_trace():
    crossings, values, change = step_trace(553 * PS, 550 * PS, 0.0)
    moved, _, end = trimstep.step_move(crossings, values, change, -2 * PS, 0.3 * PS, "case")
    assert end == pytest.approx(551 * PS, abs=1e-18)
    assert moved == pytest.approx(1 * PS, abs=1e-18)


def test_a_buffer_that_alternates_without_a_step_does_not_move():
    crossings, values, change = step_trace(553 * PS, 553 * PS, 0.0)
    values = values + np.where(np.arange(values.size) % 2, 0.1 * PS, -0.1 * PS)
    moved, start, end = trimstep.step_move(crossings, values, change, 0.0, 0.3 * PS, "case")
    assert moved == pytest.approx(0.0, abs=1e-18)
    assert start == end == pytest.approx(553 * PS, abs=1e-18)


def test_an_alternating_step_is_held_against_each_cycle():
    crossings, values, change = step_trace(553 * PS, 550 * PS, 0.0)
    values = values + np.where(np.arange(values.size) % 2, 0.1 * PS, -0.1 * PS)
    values[7] += 0.5 * PS
    moved, _, _ = trimstep.step_move(crossings, values, change, -3 * PS, 0.3 * PS, "case")
    assert moved == pytest.approx(0.0, abs=1e-18)
    values[6] = 553.4 * PS
    moved, _, _ = trimstep.step_move(crossings, values, change, -3 * PS, 0.3 * PS, "case")
    assert moved == pytest.approx(0.5 * PS, abs=1e-18)


def test_a_move_still_growing_at_the_watch_end_fails():
    crossings, values, change = step_trace(553 * PS, 550 * PS, -0.6 * PS, at=trimstep.WATCH - 1)
    with pytest.raises(ValueError, match="may grow"):
        trimstep.step_move(crossings, values, change, -3 * PS, 0.3 * PS, "case")
    trimstep.step_move(crossings, values, change, -3 * PS, 0.7 * PS, "case")


def test_a_step_without_edges_before_or_after_fails():
    crossings, values, change = step_trace(553 * PS, 550 * PS, 0.0)
    with pytest.raises(ValueError, match="before the step"):
        trimstep.step_move(crossings, values, crossings[0], -3 * PS, 0.3 * PS, "case")
    with pytest.raises(ValueError, match="in the watch"):
        trimstep.step_move(crossings[:12], values[:12], change, -3 * PS, 0.3 * PS, "case")
