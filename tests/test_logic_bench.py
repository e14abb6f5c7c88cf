import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

LOGIC = Path(__file__).resolve().parent / "logic"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(LOGIC))

import environment  # noqa: E402
import runner  # noqa: E402

EXPECTED = ["passes", "fails_two_checks", "crashes", "crashes_after_its_checks"]
PERIOD = 10_000_000


def results():
    return (CASES / "logic_results.xml").read_text()


def record():
    return (CASES / "logic_checks.jsonl").read_text()


# FAILED CHECKS

def test_failures_count_checks_and_crashes():
    # 2 failed checks, 1 for the test without a record, 1 for the crash after a clean record
    assert runner.count_failures(results(), record(), EXPECTED) == (4, 20)


def test_passing_tests_count_nothing():
    first = record().splitlines()[0] + "\n"
    assert runner.count_failures(results(), first, ["passes"]) == (0, 10)


def test_a_test_missing_from_the_results_fails():
    first = record().splitlines()[0] + "\n"
    assert runner.count_failures(results(), first, ["passes", "never_ran"]) == (1, 10)


def test_garbled_results_fail():
    with pytest.raises(runner.BenchError):
        runner.count_failures(results()[:200], record(), EXPECTED)


def test_garbled_record_fails():
    with pytest.raises(runner.BenchError):
        runner.count_failures(results(), record() + '{"test": "passes", "checks": \n', EXPECTED)


def test_a_test_recorded_twice_fails():
    with pytest.raises(runner.BenchError):
        runner.count_failures(results(), record() + record().splitlines()[0] + "\n", EXPECTED)


def test_a_record_of_an_unknown_test_fails():
    with pytest.raises(runner.BenchError):
        runner.count_failures(results(), record(), ["passes", "fails_two_checks"])


# RESET LOG

def test_unknown_outputs_from_the_reset_log():
    assert runner.parse_reset_log((CASES / "logic_reset.log").read_text()) == 3


def test_reset_log_without_the_figure_fails():
    text = (CASES / "logic_reset.log").read_text().replace("unknown_outputs = 3", "")
    with pytest.raises(runner.BenchError):
        runner.parse_reset_log(text)


def test_reset_log_with_a_garbled_figure_fails():
    text = (CASES / "logic_reset.log").read_text().replace("unknown_outputs = 3", "unknown_outputs = x3")
    with pytest.raises(runner.BenchError):
        runner.parse_reset_log(text)


def test_reset_run_that_never_locked_fails():
    text = (CASES / "logic_reset.log").read_text().replace("lock_seen = 1", "lock_seen = 0")
    with pytest.raises(runner.BenchError):
        runner.parse_reset_log(text)


def test_reset_figure_printed_twice_fails():
    text = (CASES / "logic_reset.log").read_text() + "unknown_outputs = 0\n"
    with pytest.raises(runner.BenchError):
        runner.parse_reset_log(text)


# CASE LIST

def test_case_names_are_the_cocotb_tests():
    names = runner.case_names()
    assert {"startup_100mhz", "startup_75mhz", "calibration_fails", "apb_errors"} <= set(names)
    assert "begin" not in names and "finish" not in names


def test_a_case_file_without_tests_fails():
    with pytest.raises(runner.BenchError):
        runner.case_names(CASES / "logic_no_tests.py")


# LOCK DETECTOR REFERENCE

def locked_toggles(cycles, start=PERIOD // 10):
    """cal_clk toggling just after every reference edge, as in lock."""
    return [start + cycle * PERIOD for cycle in range(cycles)]


def test_detector_locks_on_the_129th_sample():
    first = PERIOD // 2
    locked, lost = environment.detector_times(locked_toggles(300), first, PERIOD, 300 * PERIOD)
    assert (locked, lost) == (first + 128 * PERIOD, None)


def test_detector_loses_lock_on_a_missing_toggle():
    first = PERIOD // 2
    toggles = locked_toggles(300)
    del toggles[200]
    locked, lost = environment.detector_times(toggles, first, PERIOD, 300 * PERIOD)
    assert locked == first + 128 * PERIOD
    assert lost == first + 200 * PERIOD


def test_detector_sees_a_4_percent_error_within_13_samples():
    first = PERIOD // 2
    toggles = locked_toggles(200)
    drifted = toggles[:160] + [toggles[159] + round(n * PERIOD / 0.96) for n in range(1, 60)]
    _, lost = environment.detector_times(drifted, first, PERIOD, 260 * PERIOD)
    assert lost is not None and 150 * PERIOD < lost - first <= 173 * PERIOD


def test_detector_before_its_events():
    locked, lost = environment.detector_times(locked_toggles(300), PERIOD // 2, PERIOD, 100 * PERIOD)
    assert (locked, lost) == (None, None)


# WRITE SCHEDULE

def decision(triple, trims, offset_bits=0, run=1):
    return SimpleNamespace(triple=triple, trims=tuple(trims), offset_bits=offset_bits, run=run)


def test_writes_on_schedule_pass():
    base = [8] * 8
    moved = [8, 8, 8, 9, 8, 8, 8, 8]
    decisions = [decision(3, base), decision(4, base), decision(5, moved), decision(0, moved),
                 decision(1, moved, offset_bits=0x81)]
    assert environment.write_schedule_violations(decisions) == []


def test_trim_written_a_decision_early_is_caught():
    decisions = [decision(3, [8] * 8), decision(4, [8, 8, 8, 9, 8, 8, 8, 8])]
    assert environment.write_schedule_violations(decisions) == [
        "trim 3 changed at the start of the decision on triple 4"]


def test_offset_written_off_schedule_is_caught():
    decisions = [decision(1, [8] * 8), decision(2, [8] * 8, offset_bits=0x01)]
    assert environment.write_schedule_violations(decisions) == [
        "offset changed at the start of the decision on triple 2"]


def test_a_new_run_is_not_a_write():
    decisions = [decision(5, [7] * 8, run=1), decision(0, [8] * 8, run=2)]
    assert environment.write_schedule_violations(decisions) == []


# CODES

def test_signed_words():
    assert environment.signed(0xFFFFFFDF, 32) == -33
    assert environment.signed(33, 32) == 33
    assert environment.signed(0x1FDF, 13) == -33


def test_trim_word_order():
    assert environment.trims_of(0xF0000008) == (8, 0, 0, 0, 0, 0, 0, 15)


# DECISION SEQUENCE

E0, E1, E2, E3, LATCH, IDLE = (environment.E0, environment.E1, environment.E2, environment.E3, environment.LATCH,
                               environment.IDLE)


def decision_edges(triple, offset_bits=0):
    """(rising, pattern, sel, dsc_offset) after each edge of one decision, e0 to the falling edge after e3."""
    sel = 1 << triple
    edges = []
    for pattern in (E0, E1, E2, E3):
        edges += [(True, pattern, sel, offset_bits), (False, pattern, sel, offset_bits)]
    edges[-1] = (False, LATCH, 0, offset_bits)
    return edges


def follow(edges, locked=True):
    """Steps given and the names of the checks that failed, in order."""
    sequence = environment.DecisionSequence()
    steps, failed = [], []
    for rising, pattern, sel, offset_bits in edges:
        step, checks = sequence.edge(rising, pattern, sel, offset_bits, locked)
        steps.append(step)
        failed += [name for name, passed, _ in checks if not passed and name not in failed]
    return steps, failed


def test_a_decision_in_order_passes():
    edges = decision_edges(3) + [(True, IDLE, 0, 0), (False, IDLE, 0, 0)]
    steps, failed = follow(edges)
    assert steps == [E0, None, E1, None, E2, None, E3, LATCH, IDLE, None]
    assert failed == []


def test_back_to_back_decisions_on_the_same_triple_pass():
    steps, failed = follow(decision_edges(5, 0x83) + decision_edges(5, 0x84) + decision_edges(6))
    assert steps.count(E0) == 3 and steps.count(LATCH) == 3
    assert failed == []


def test_latch_at_e3_is_caught():
    edges = decision_edges(2)
    edges[6] = (True, LATCH, 0, 0)
    edges[7] = (False, LATCH, 0, 0)
    _, failed = follow(edges + decision_edges(3))
    assert "sensing: controls follow the decision sequence" in failed
    assert "sensing: e0 follows the latch or idle" in failed


def test_sel_held_through_the_latch_is_caught():
    edges = decision_edges(2)
    edges[7] = (False, LATCH, 1 << 2, 0)
    _, failed = follow(edges)
    assert failed == ["sensing: sel low from the falling edge after e3"]


def test_latch_on_the_next_rising_edge_is_caught():
    edges = decision_edges(2)
    edges[7] = (False, E3, 1 << 2, 0)
    _, failed = follow(edges + [(True, LATCH, 0, 0)])
    assert "sensing: cmp_clk rises on the falling edge after e3" in failed
    assert "sensing: controls follow the decision sequence" in failed


def test_a_control_moving_on_another_falling_edge_is_caught():
    edges = decision_edges(4)
    edges[1] = (False, E1, 1 << 4, 0)
    _, failed = follow(edges)
    assert failed == ["sensing: no other falling edge moves a control"]


def test_sel_dropped_before_the_latch_is_caught():
    edges = decision_edges(4)
    edges[6] = (True, E3, 0, 0)
    _, failed = follow(edges)
    assert "sensing: sel on the triple from e0 to e3" in failed


def test_run_and_swap_out_of_order_are_caught():
    edges = decision_edges(1)
    edges[2:6] = [(True, E2, 2, 0), (False, E2, 2, 0), (True, E1, 2, 0), (False, E1, 2, 0)]
    _, failed = follow(edges)
    assert failed[:2] == ["sensing: e2 follows e1", "sensing: e1 follows e0"]


def test_two_triples_at_e0_are_caught():
    edges = [(True, E0, 0b11, 0)]
    _, failed = follow(edges)
    assert failed == ["sensing: sel one-hot at e0"]


def test_idle_cut_short_by_a_loss_of_lock_passes():
    edges = decision_edges(2)[:4] + [(True, IDLE, 0, 0)]
    assert follow(edges, locked=False)[1] == []
    assert follow(edges, locked=True)[1] == ["sensing: idle only after the latch or on a loss of lock"]
