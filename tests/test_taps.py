import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import taps  # noqa: E402

PS = 1e-12
NS = 1e-9
IDLE = None


# DELAYS

def test_delays_after_references():
    references = np.array([0, 1, 2, 3]) * NS
    edges = np.array([0.2, 1.25, 2.2, 3.3]) * NS
    assert taps.delays_after(references, edges, NS) == pytest.approx(np.array([200, 250, 200, 300]) * PS, abs=1e-18)


def test_delays_take_the_edge_after_not_before():
    references = np.array([1, 2, 3]) * NS
    edges = np.array([0.9, 1.1, 1.9, 2.1, 2.9, 3.1]) * NS
    assert taps.delays_after(references, edges, NS) == pytest.approx(np.full(3, 100 * PS), abs=1e-18)


def test_missing_edge_fails():
    references = np.array([0, 1, 2, 3]) * NS
    edges = np.array([0.2, 2.2, 3.2]) * NS
    with pytest.raises(ValueError, match="within a period"):
        taps.delays_after(references, edges, NS)


def test_no_edge_after_the_last_reference_fails():
    with pytest.raises(ValueError, match="no output edge after"):
        taps.delays_after(np.array([0, 1, 2]) * NS, np.array([0.2, 1.2]) * NS, NS)


def test_no_edges_fail():
    with pytest.raises(ValueError, match="no output"):
        taps.delays_after(np.array([0, 1]) * NS, [], NS)
    with pytest.raises(ValueError, match="no reference"):
        taps.delays_after([], np.array([0.2]) * NS, NS)


# SEGMENTS

def test_segment_mean_keeps_its_window():
    references = np.arange(6) * NS
    delays = np.array([100, 100, 200, 210, 100, 100]) * PS
    assert taps.segment_mean(references, delays, 2 * NS, 4 * NS, 2) == pytest.approx(205 * PS, abs=1e-18)


def test_segment_with_too_few_edges_fails():
    with pytest.raises(ValueError, match="need 2"):
        taps.segment_mean(np.arange(4) * NS, np.full(4, 100 * PS), 1.5 * NS, 2.5 * NS, 2)


def test_segment_lengths_must_agree():
    with pytest.raises(ValueError):
        taps.segment_mean(np.arange(4) * NS, np.full(3, 100 * PS), 0, 4 * NS, 2)


# MOVES

def test_move_against_both_idle_neighbours():
    means = np.array([100.0, 100.5, 100.2, 100.1, 100.4]) * PS
    moves = taps.selection_moves(means, [IDLE, "pa", IDLE, "pb", IDLE])
    assert moves["pa"] == pytest.approx(0.4 * PS, abs=1e-18)
    assert moves["pb"] == pytest.approx(-0.2 * PS, abs=1e-18)


def test_linear_drift_cancels():
    drift = np.arange(7) * 0.3 * PS
    step = np.array([0, 0.25, 0, 0, 0, -0.1, 0]) * PS
    moves = taps.selection_moves(200 * PS + drift + step, [IDLE, "pa", IDLE, "pb", IDLE, "pc", IDLE])
    assert moves["pa"] == pytest.approx(0.25 * PS, abs=1e-18)
    assert moves["pb"] == pytest.approx(0.0, abs=1e-18)
    assert moves["pc"] == pytest.approx(-0.1 * PS, abs=1e-18)


def test_selected_segment_needs_idle_on_both_sides():
    with pytest.raises(ValueError, match="between two idle"):
        taps.selection_moves([1, 2, 3], ["pa", IDLE, IDLE])
    with pytest.raises(ValueError, match="between two idle"):
        taps.selection_moves([1, 2, 3, 4], [IDLE, "pa", "pb", IDLE])


def test_no_selection_fails():
    with pytest.raises(ValueError, match="no selected"):
        taps.selection_moves([1, 2], [IDLE, IDLE])


def test_means_and_segments_must_agree():
    with pytest.raises(ValueError):
        taps.selection_moves([1, 2], [IDLE, "pa", IDLE])


# SCHEDULE

def test_every_selection_sits_between_idle_segments():
    outputs = [output for _, _, output in taps.segments()]
    assert outputs == [IDLE, "pa", IDLE, "pb", IDLE, "pc", IDLE]


def test_each_line_puts_the_phase_on_its_output():
    lines = dict(taps.SELECTIONS)
    assert lines == {"pa": (taps.PHASE + 1) % 8, "pb": taps.PHASE, "pc": (taps.PHASE - 1) % 8}
    events = taps.select_events()
    for start, stop, output in taps.segments():
        for line, line_events in events.items():
            high = [time for time, level in line_events if level == 1]
            if output is not None and line == lines[output]:
                assert high == [start]
            elif line not in lines.values():
                assert high == []


def test_worst_move_takes_magnitudes_in_either_order():
    moves = {"rise on pa": 0.1 * PS, "rise on pb": -0.3 * PS, "fall on pa": 0.2 * PS, "fall on pc": -0.05 * PS}
    for ordered in (moves, dict(reversed(list(moves.items())))):
        worst = taps.worst_moves(ordered)
        assert worst["rise"] == pytest.approx(0.3 * PS, abs=1e-18)
        assert worst["fall"] == pytest.approx(0.2 * PS, abs=1e-18)


def test_worst_move_needs_both_edges():
    with pytest.raises(ValueError, match="no fall"):
        taps.worst_moves({"rise on pa": 0.1 * PS})


# SELECTION CHECK

MUX_DELAY = 0.2 * NS


def square(time, delay):
    return np.where(((time - delay) % taps.PERIOD) < taps.PERIOD / 2, 1.8, 0.0)


def plot_with(quiet=None, wrong=None):
    """Phases 45 degrees apart, and outputs that follow phases k-1, k and k+1 of the selected line
    through equal delays and hold while idle. quiet silences one output in its own segment, and
    wrong puts phase k+2 on pc."""
    time = np.arange(0, taps.stop_time(), 5 * PS)
    plot = {"time": time}
    for phase in range(8):
        plot[f"v(ph{phase})"] = square(time, phase * taps.SPACING)
    lines = dict(taps.SELECTIONS)
    outputs = {output: np.zeros(time.size) for output, _ in taps.SELECTIONS}
    selected = np.zeros(time.size, dtype=bool)
    for start, stop, output in taps.segments():
        if output is None:
            continue
        inside = (time >= start) & (time < stop)
        selected |= inside
        for offset, (name, _) in zip((-1, 0, 1), taps.SELECTIONS):
            if wrong == name:
                offset += 1
            phase = (lines[output] + offset) % 8
            outputs[name][inside] = square(time[inside], phase * taps.SPACING + MUX_DELAY)
    for name, wave in outputs.items():
        for position in range(1, time.size):
            if not selected[position]:
                wave[position] = wave[position - 1]
        plot[f"v({name})"] = wave
    if quiet is not None:
        start, stop, _ = taps.segments()[3]
        inside = (time >= start) & (time < stop)
        plot[f"v({quiet})"][inside] = plot[f"v({quiet})"][np.flatnonzero(inside)[0] - 1]
    return plot


def test_selection_check_passes_a_working_mux():
    taps.check_selection(plot_with(), 1.8)


def test_selection_check_fails_an_output_that_stays_quiet():
    with pytest.raises(ValueError, match="pb crossed"):
        taps.check_selection(plot_with(quiet="pb"), 1.8)


def test_selection_check_fails_a_wrong_phase():
    with pytest.raises(ValueError, match="unequally"):
        taps.check_selection(plot_with(wrong="pc"), 1.8)


def test_path_spread_of_three_paths():
    assert taps.path_spread({"pa": 180 * PS, "pb": 183 * PS, "pc": 181 * PS}) == pytest.approx(3 * PS, abs=1e-18)
    assert taps.path_spread({"pc": 181 * PS, "pb": 183 * PS, "pa": 180 * PS}) == pytest.approx(3 * PS, abs=1e-18)


def test_path_spread_needs_all_three():
    with pytest.raises(ValueError, match="need pa, pb and pc"):
        taps.path_spread({"pa": 180 * PS, "pb": 183 * PS})
