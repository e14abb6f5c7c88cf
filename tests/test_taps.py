import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import taps  # noqa: E402
from ring_waves import ramp_wave, ring_stages  # noqa: E402

PS = 1e-12
NS = 1e-9
IDLE = None
VDD = 1.8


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
    with pytest.raises(ValueError, match="no edge after"):
        taps.delays_after(np.array([0, 1, 2]) * NS, np.array([0.2, 1.2]) * NS, NS)


def test_no_edges_fail():
    with pytest.raises(ValueError, match="edges has 0 values"):
        taps.delays_after(np.array([0, 1]) * NS, [], NS)
    with pytest.raises(ValueError, match="reference edges has 0 values"):
        taps.delays_after([], np.array([0.2]) * NS, NS)


# SEGMENTS

def test_segment_takes_the_first_edges_from_its_start():
    times = np.arange(6) * NS
    assert list(taps.segment_edges(times, 1.5 * NS, 4 * NS, 2)) == [2, 3]


def test_segment_with_too_few_edges_fails():
    with pytest.raises(ValueError, match="need 2"):
        taps.segment_edges(np.arange(4) * NS, 1.5 * NS, 2.5 * NS, 2)
    with pytest.raises(ValueError, match="need 2"):
        taps.segment_edges(np.arange(4) * NS, 2.5 * NS, 9 * NS, 2)


def test_matched_mean_takes_the_edges_that_follow():
    times = np.array([0.3, 1.3, 2.3, 3.3]) * NS
    values = np.array([500, 501, 502, 503]) * PS
    assert taps.matched_mean(times, values, np.array([1.0, 2.0]) * NS) == pytest.approx(501.5 * PS, abs=1e-18)
    assert taps.matched_mean(times, values, np.array([1.3, 2.3]) * NS) == pytest.approx(501.5 * PS, abs=1e-18)


def test_matched_mean_without_a_following_edge_fails():
    times = np.array([0.3, 1.3, 3.3]) * NS
    with pytest.raises(ValueError, match="within a period"):
        taps.matched_mean(times, np.zeros(3), np.array([1.5]) * NS)
    with pytest.raises(ValueError, match="within a period"):
        taps.matched_mean(times, np.zeros(3), np.array([3.5]) * NS)
    with pytest.raises(ValueError, match="against"):
        taps.matched_mean(times, np.zeros(2), np.array([1.0]) * NS)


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


def test_worst_move_takes_magnitudes_in_either_order():
    moves = {"rise on pa": 0.1 * PS, "rise on pb": -0.3 * PS, "fall on pa": 0.2 * PS, "fall on pc": -0.05 * PS}
    for ordered in (moves, dict(reversed(list(moves.items())))):
        worst = taps.worst_moves(ordered)
        assert worst["rise"] == pytest.approx(0.3 * PS, abs=1e-18)
        assert worst["fall"] == pytest.approx(0.2 * PS, abs=1e-18)


def test_worst_move_needs_both_edges():
    with pytest.raises(ValueError, match="no fall"):
        taps.worst_moves({"rise on pa": 0.1 * PS})


# SCHEDULE

def test_every_selection_sits_between_idle_segments():
    outputs = [output for _, _, output in taps.segments()]
    assert outputs == [IDLE, "pa", IDLE, "pb", IDLE, "pc", IDLE]
    assert taps.STOP >= taps.segments()[-1][1] + 1.5 * taps.PERIOD


def test_a_segment_holds_two_edges_before_its_select_edge():
    assert taps.SETTLE + taps.EDGES * taps.PERIOD * 1.02 < taps.SEGMENT


def test_each_line_puts_the_phase_on_its_output():
    lines = dict(taps.SELECTIONS)
    assert lines == {"pa": (taps.PHASE + 1) % 8, "pb": taps.PHASE, "pc": (taps.PHASE - 1) % 8}
    assert taps.REFERENCES == [5, 6, 7]


def test_the_deck_selects_as_the_bench_reads():
    """Line k's source must rise at the start of its output's segment and fall at its end."""
    text = re.sub(r"\n\+", " ", taps.DECK.read_text())
    found = dict(re.findall(r"^vsel(\d) \S+ 0 pwl\(0 0 \{first\+(\d?)\*?segment\} .*", text, re.MULTILINE))
    order = [output for _, _, output in taps.segments()]
    for output, line in taps.SELECTIONS:
        assert int(found[str(line)] or 1) == order.index(output)


# PHASES FROM A RING

LINE_DELAY = 150 * PS


def ring_plot(moves=None, bend=0.0, bent=range(8), quiet=None, wrong=None):
    """Ring stages whose differential rises at stage * T/8, and phases 550 ps after their own crossings.

    Each falling edge comes half a period after the ring's opposite crossing. moves maps an output
    to ps added to the phase under test's edges in that output's segment, and
    the phases in bent drift by bend ps for each ns squared from the run's middle. pa, pb and pc
    follow phases k-1, k and k+1 of the selected line 200 ps later from 150 ps after the line's
    source edges and hold while idle. quiet
    silences one output in its own segment, and wrong puts phase k+2 on pc."""
    time = np.arange(0, taps.STOP, 2 * PS)
    period = taps.PERIOD
    plot = ring_stages(time, period)
    crossings = np.arange(-1, taps.STOP / period + 1) * period
    for phase in range(8):
        edges = []
        for half in (0, 0.5):
            times = crossings + (phase / 8 + half) * period + 550 * PS
            if phase in bent:
                times += bend * PS * ((times - taps.STOP / 2) / NS) ** 2
            for start, stop, output in taps.segments():
                if phase == taps.PHASE and output in (moves or {}):
                    times[(times >= start) & (times < stop)] += moves[output] * PS
            edges.append(times)
        plot[f"v(ph{phase})"] = ramp_wave(time, *edges, VDD)
    lines = dict(taps.SELECTIONS)
    outputs = {output: np.zeros(time.size) for output, _ in taps.SELECTIONS}
    selected = np.zeros(time.size, dtype=bool)
    for start, stop, output in taps.segments():
        if output is None:
            continue
        inside = (time >= start + LINE_DELAY) & (time < stop + LINE_DELAY)
        selected |= inside
        for offset, (name, _) in zip((-1, 0, 1), taps.SELECTIONS):
            if wrong == name:
                offset += 1
            phase = (lines[output] + offset) % 8
            outputs[name][inside] = np.interp(time[inside] - 200 * PS, time, plot[f"v(ph{phase})"])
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


def test_moves_of_a_phase_on_each_output():
    moves, idle = taps.edge_moves(ring_plot({"pa": 0.25, "pc": -0.1}), VDD)
    assert moves["rise on pa"] == pytest.approx(0.25 * PS, abs=0.01 * PS)
    assert moves["fall on pa"] == pytest.approx(0.25 * PS, abs=0.01 * PS)
    assert moves["rise on pb"] == pytest.approx(0.0, abs=0.01 * PS)
    assert moves["rise on pc"] == pytest.approx(-0.1 * PS, abs=0.01 * PS)
    assert idle["rise"] == pytest.approx(550 * PS, abs=0.01 * PS)


def test_a_drift_of_every_phase_cancels():
    # Against its idle neighbours alone the bend would read about 0.05 ps on every output.
    moves, _ = taps.edge_moves(ring_plot({"pb": 0.2}, bend=0.005), VDD)
    assert moves["rise on pa"] == pytest.approx(0.0, abs=0.01 * PS)
    assert moves["rise on pb"] == pytest.approx(0.2 * PS, abs=0.01 * PS)


def test_a_drift_of_the_phase_alone_shows_as_a_move():
    moves, _ = taps.edge_moves(ring_plot(bend=0.005, bent=[taps.PHASE]), VDD)
    assert moves["rise on pb"] < -0.03 * PS


def test_selection_check_passes_a_working_mux():
    taps.check_selection(ring_plot(), VDD)


def test_selection_check_fails_an_output_that_stays_quiet():
    with pytest.raises(ValueError, match="pb crossed"):
        taps.check_selection(ring_plot(quiet="pb"), VDD)


def test_selection_check_fails_a_wrong_phase():
    with pytest.raises(ValueError, match="unequally"):
        taps.check_selection(ring_plot(wrong="pc"), VDD)


def test_path_spread_of_three_paths():
    assert taps.path_spread({"pa": 180 * PS, "pb": 183 * PS, "pc": 181 * PS}) == pytest.approx(3 * PS, abs=1e-18)
    assert taps.path_spread({"pc": 181 * PS, "pb": 183 * PS, "pa": 180 * PS}) == pytest.approx(3 * PS, abs=1e-18)


def test_path_spread_needs_all_three():
    with pytest.raises(ValueError, match="need pa, pb and pc"):
        taps.path_spread({"pa": 180 * PS, "pb": 183 * PS})
