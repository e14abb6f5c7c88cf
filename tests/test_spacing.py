import math
import sys
from pathlib import Path

import numpy as np
import pytest

from quasp import spacing, spice
from quasp.model import PhaseMap

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spacing as bench  # noqa: E402

PERIOD = 1.25e-9
CYCLES = 6
OFFSETS = np.array([0.0, 3.1, -2.4, 1.7, 4.2, -3.3, 0.8, -1.9]) * 1e-12


def phase_edges(offsets=OFFSETS, period=PERIOD, start=0.3e-9, cycles=CYCLES):
    return [start + k * period / 8 + offsets[k] + period * np.arange(cycles) for k in range(8)]


# POSITIONS

def test_positions_give_each_phase_against_phase_0():
    shifted = OFFSETS + 5e-12
    position, period = spacing.positions(phase_edges(shifted), 0.0, 10e-9)
    assert period == pytest.approx(PERIOD, rel=1e-12)
    assert position == pytest.approx(OFFSETS, abs=1e-16)


def test_positions_give_the_spacing_errors():
    position, _ = spacing.positions(phase_edges(), 0.0, 10e-9)
    errors = PhaseMap.linear(position * 1e12, 2.5).spacings([8] * 8)
    assert errors[3] == pytest.approx(4.2 - 1.7)
    assert errors[7] == pytest.approx(1.9)
    assert errors.sum() == pytest.approx(0.0, abs=1e-9)


def test_a_phase_past_its_neighbour_keeps_its_own_slot():
    offsets = OFFSETS.copy()
    offsets[1] = -160e-12
    position, _ = spacing.positions(phase_edges(offsets), 0.0, 10e-9)
    assert position == pytest.approx(offsets, abs=1e-16)
    assert PhaseMap.linear(position * 1e12, 2.5).spacings([8] * 8)[0] == pytest.approx(-160.0)


@pytest.mark.parametrize("order", [list(range(8))[::-1], [0, 1, 6, 3, 4, 5, 2, 7]])
def test_reversed_or_swapped_phases_fail(order):
    edges = phase_edges()
    with pytest.raises(ValueError, match="order"):
        spacing.positions([edges[k] for k in order], 0.0, 10e-9)


@pytest.mark.xfail(reason="neighbours swapped move by one spacing each, which the first-cut buffer's "
                          "mismatch also does (ph0 and ph1 within 2 ps at one typical sample)", strict=True)
def test_neighbours_swapped_fail():
    edges = phase_edges()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(ValueError):
        spacing.positions(edges, 0.0, 10e-9)


@pytest.mark.parametrize("edges", [None, phase_edges()[:7]])
def test_missing_phases_fail(edges):
    with pytest.raises(ValueError):
        spacing.positions(edges, 0.0, 10e-9)


def test_garbled_edges_fail():
    edges = phase_edges()
    edges[5] = edges[5].copy()
    edges[5][2] = np.nan
    with pytest.raises(ValueError):
        spacing.positions(edges, 0.0, 10e-9)
    edges = phase_edges()
    edges[2] = edges[2][::-1]
    with pytest.raises(ValueError):
        spacing.positions(edges, 0.0, 10e-9)


def test_window_without_a_whole_period_fails():
    with pytest.raises(ValueError):
        spacing.positions(phase_edges(), 20e-9, 30e-9)


# DELAYS

def test_mean_delay_takes_the_next_edge_in_the_window():
    references = np.array([1.0, 2.0, 3.0]) * 1e-9
    edges = references + np.array([0.50, 0.52, 0.54]) * 1e-9
    assert spacing.mean_delay(references, edges, PERIOD, 1.5e-9, 3.5e-9) == pytest.approx(0.53e-9)
    with pytest.raises(ValueError):
        spacing.mean_delay(references, edges, PERIOD, 3.5e-9, 4.5e-9)
    with pytest.raises(ValueError):
        spacing.mean_delay(references, edges + PERIOD, PERIOD, 0.0, 4e-9)


# TRIM TABLES

def falling_delays(lsb=2.7e-12):
    codes = np.arange(16)[:, None]
    return 500e-12 - codes * lsb + np.arange(8)[None, :] * 1e-12


def test_trim_table_falls_and_moves_a_phase_earlier_at_a_higher_code():
    table = spacing.trim_tables(falling_delays())
    assert table.shape == (8, 16)
    assert table[3][0] - table[3][15] == pytest.approx(15 * 2.7e-12)
    phase_map = PhaseMap(tuple([0.0] * 8), tuple(tuple(row * 1e12) for row in table))
    assert phase_map.positions([8, 8, 8, 10, 8, 8, 8, 8])[3] == pytest.approx(-5.4)


def test_rising_trim_table_fails():
    delays = falling_delays()
    delays[:, 6] = delays[::-1, 6]
    with pytest.raises(ValueError, match="buffer 6"):
        spacing.trim_tables(delays)


@pytest.mark.parametrize("delays", [falling_delays()[:15], falling_delays()[:, :7], None])
def test_short_trim_table_fails(delays):
    with pytest.raises(ValueError):
        spacing.trim_tables(delays)


def test_trim_table_with_a_hole_fails():
    delays = falling_delays()
    delays[4, 2] = np.nan
    with pytest.raises(ValueError):
        spacing.trim_tables(delays)


# SENSING PATH

def path_case(late_a, late_b, late_c):
    triple = [edges for edges in phase_edges(np.zeros(8))[2:5]]
    outputs = [edges + delay for edges, delay in zip(triple, (late_a, late_b, late_c))]
    return spacing.path_error(triple, outputs, PERIOD, 0.0, 10e-9)


def test_path_error_reads_a_slow_middle_path_as_a_late_phase():
    assert path_case(100e-12, 103e-12, 101e-12) == pytest.approx(5e-12)
    assert path_case(103e-12, 100e-12, 101e-12) == pytest.approx(-4e-12)


def test_path_error_ignores_the_phases_own_spacing():
    triple = [edges for edges in phase_edges()[2:5]]
    outputs = [edges + 100e-12 for edges in triple]
    assert spacing.path_error(triple, outputs, PERIOD, 0.0, 10e-9) == pytest.approx(0.0, abs=1e-18)


def test_path_error_without_outputs_fails():
    triple = [edges for edges in phase_edges()[2:5]]
    with pytest.raises(ValueError):
        spacing.path_error(triple, [triple[0] + 1e-10, triple[1] + 1e-10], PERIOD, 0.0, 10e-9)
    with pytest.raises(ValueError):
        spacing.path_error(triple, [triple[0] + 1e-10, triple[1] + 1e-10, np.array([])], PERIOD, 0.0, 10e-9)


def test_triple_offsets_add_the_shared_offset():
    offsets = spacing.triple_offsets([0.5, -0.2, 0, 0, 0, 0, 0, 1.0], -1.5)
    assert offsets[[0, 1, 7]] == pytest.approx([-1.0, -1.7, -0.5])
    with pytest.raises(ValueError):
        spacing.triple_offsets([0.5] * 7, 0.0)
    with pytest.raises(ValueError):
        spacing.triple_offsets([0.5] * 8, None)


# TABLE FROM SIX CODES

BITS = (np.arange(16)[:, None] >> np.arange(4)) & 1


def starved_delays(fixed=400e-12, share=300e-12, groups=(0.031, 0.064, 0.118, 0.26)):
    """Delays of a buffer whose trim adds current groups to a base current, codes by buffers."""
    column = fixed + share / (1 + BITS @ np.array(groups))
    return np.stack([column + k * 1e-12 for k in range(8)], axis=1)


def measured_codes(table, codes=(0, 1, 2, 4, 8, 15)):
    return {code: table[code] for code in codes}


def test_six_codes_give_a_starved_buffer_at_every_code():
    table = starved_delays()
    assert spacing.complete_table(measured_codes(table)) == pytest.approx(table, abs=1e-18)


def test_six_codes_give_a_table_linear_in_its_bits():
    table = falling_delays()
    assert spacing.complete_table(measured_codes(table)) == pytest.approx(table, abs=1e-18)


def test_six_codes_give_a_sampled_table_within_0p15_ps():
    # Buffers 0 to 7 at codes 0 to 15, in ps, from a full 16-code run of the spacing bench
    # (tt_1v80_27c, sample 10, schematic).
    table = np.loadtxt(Path(__file__).parent / "cases" / "spacing_trim_table.txt").T
    error = spacing.complete_table(measured_codes(table)) - table
    assert np.max(np.abs(error)) < 0.15


def test_a_code_that_does_not_follow_its_bits_fails():
    table = starved_delays()
    added = table[0, 2] + sum(table[1 << bit, 2] - table[0, 2] for bit in range(4))
    table[15, 2] = added - 0.05 * (table[0, 2] - added)
    with pytest.raises(ValueError, match="code 15"):
        spacing.complete_table(measured_codes(table))


def test_a_bit_that_slows_the_buffer_fails():
    table = starved_delays()
    table[4, 5] = table[0, 5] + 1e-12
    with pytest.raises(ValueError, match="bit"):
        spacing.complete_table(measured_codes(table))


@pytest.mark.parametrize("codes", [(0, 1, 2, 4, 8), (0, 1, 2, 3, 8, 15)])
def test_missing_codes_fail(codes):
    with pytest.raises(ValueError, match="codes 0, 1, 2, 4, 8 and 15"):
        spacing.complete_table(measured_codes(starved_delays(), codes))


def test_garbled_measured_delays_fail():
    measured = measured_codes(starved_delays())
    measured[2] = measured[2].copy()
    measured[2][6] = np.nan
    with pytest.raises(ValueError):
        spacing.complete_table(measured)
    measured = measured_codes(starved_delays())
    measured[8] = measured[8][:7]
    with pytest.raises(ValueError):
        spacing.complete_table(measured)


# TRIM REACH

def test_reach_gives_both_sides_of_the_reset_code():
    table = spacing.trim_tables(falling_delays()) * 1e12
    late, early = spacing.trim_reach(table, 8)
    assert late == pytest.approx([8 * 2.7] * 8)
    assert early == pytest.approx([7 * 2.7] * 8)
    late, early = spacing.trim_reach(table, 7)
    assert late == pytest.approx([7 * 2.7] * 8) and early == pytest.approx([8 * 2.7] * 8)


def test_reach_of_a_lopsided_law():
    codes = np.arange(16)
    row = 1000 / (32 + codes)
    late, early = spacing.trim_reach(np.tile(row, (8, 1)), 8)
    assert late[4] == pytest.approx(1000 / 32 - 1000 / 40)
    assert early[4] == pytest.approx(1000 / 40 - 1000 / 47)
    assert early[4] < 0.7 * late[4]


@pytest.mark.parametrize("table, reset", [(np.zeros((8, 15)), 8), (np.zeros((7, 16)), 8), (None, 8),
                                          (np.zeros((8, 16)), 0), (np.zeros((8, 16)), 15), (np.zeros((8, 16)), 7.5)])
def test_reach_with_a_bad_table_or_reset_fails(table, reset):
    with pytest.raises((ValueError, TypeError)):
        spacing.trim_reach(table, reset)


def test_reach_with_a_hole_fails():
    table = np.zeros((8, 16))
    table[3, 0] = np.nan
    with pytest.raises(ValueError):
        spacing.trim_reach(table, 8)


# LOCK POINT

def test_pooled_period_of_phases_with_their_own_offsets():
    edges = phase_edges(cycles=4)
    assert spacing.pooled_period(edges, 0.0, 10e-9) == pytest.approx(PERIOD, rel=1e-12)


def test_pooled_period_uses_phases_with_one_edge_in_the_window():
    slow = 1.6e-9
    edges = phase_edges(period=slow, cycles=3)
    # A 2.5 ns window from 2 ns holds two edges of some phases and one of the others.
    counts = [np.count_nonzero((phase >= 2e-9) & (phase < 4.5e-9)) for phase in edges]
    assert min(counts) == 1 and max(counts) == 2
    assert spacing.pooled_period(edges, 2e-9, 4.5e-9) == pytest.approx(slow, rel=1e-12)


def test_pooled_period_without_two_edges_fails():
    edges = phase_edges(period=3e-9, cycles=2)
    with pytest.raises(ValueError, match="two edges"):
        spacing.pooled_period(edges, 2e-9, 4.5e-9)
    with pytest.raises(ValueError):
        spacing.pooled_period(None, 0.0, 1e-9)
    garbled = phase_edges()
    garbled[2] = garbled[2].copy()
    garbled[2][1] = np.nan
    with pytest.raises(ValueError):
        spacing.pooled_period(garbled, 0.0, 10e-9)


def test_first_step_follows_the_relative_gain():
    # 880 MHz at 0.80 V and -2.5 per volt: 800 / 880 - 1 = -0.0909, so 36.4 mV up.
    assert spacing.next_control([(0.80, 880e6)], 800e6, -2.5) == pytest.approx(0.80 + 0.0909091 / 2.5)
    with pytest.raises(ValueError):
        spacing.next_control([(0.80, 880e6)], 800e6, 2.5)


@pytest.mark.parametrize("order", [0, 1])
def test_later_steps_follow_the_two_runs_nearest_the_target(order):
    points = [(0.78, 900e6), (0.83, 810e6), (0.85, 780e6)]
    points = points if order == 0 else points[::-1]
    # Through 810 MHz at 0.83 V and 780 MHz at 0.85 V: -1.5 GHz/V, 800 MHz at 0.83667 V.
    assert spacing.secant_slope(points, 800e6) == pytest.approx(-1.5e9)
    assert spacing.next_control(points, 800e6, -2.5) == pytest.approx(0.83 + 10 / 1500)


def test_a_ring_that_speeds_up_with_vctrl_fails():
    with pytest.raises(ValueError, match="slow"):
        spacing.next_control([(0.80, 790e6), (0.82, 805e6)], 800e6, -2.5)


@pytest.mark.parametrize("points", [[], None, [(0.8, float("nan"))], [(0.8, 810e6), (0.8, 790e6)],
                                    [(0.8, 810e6), (None, 790e6)]])
def test_missing_or_garbled_runs_fail(points):
    with pytest.raises(ValueError):
        spacing.next_control(points, 800e6, -2.5)


def test_a_slope_needs_two_runs():
    with pytest.raises(ValueError, match="two runs"):
        spacing.secant_slope([(0.8, 810e6)], 800e6)


def test_a_search_run_within_the_tolerance_is_the_long_runs_point():
    points = [(0.79, 921e6), (0.8467, 800.5e6)]
    assert spacing.long_run_control(points, 800e6, 0.001, 0.01, -1.6) == 0.8467


def test_a_search_run_within_reach_hands_the_next_step_to_the_long_run():
    # A ring falling 2000 MHz per volt reaches 800 MHz at 0.85 V.
    points = [(0.79, 920e6), (0.847, 806e6)]
    assert spacing.long_run_control(points, 800e6, 0.001, 0.01, -1.6) == pytest.approx(0.85)
    points = [(0.79, 920e6), (0.853, 794e6)]
    assert spacing.long_run_control(points, 800e6, 0.001, 0.01, -1.6) == pytest.approx(0.85)


def test_a_search_run_beyond_reach_asks_for_another():
    assert spacing.long_run_control([(0.79, 920e6), (0.83, 840e6)], 800e6, 0.001, 0.01, -1.6) is None
    assert spacing.long_run_control([(0.79, 920e6)], 800e6, 0.001, 0.01, -1.6) is None


@pytest.mark.parametrize("points, tolerance, reach", [([], 0.001, 0.01), ([(0.8, None)], 0.001, 0.01),
                                                      ([(0.79, 920e6), (0.846, 808e6)], 0.0, 0.01),
                                                      ([(0.79, 920e6), (0.846, 808e6)], 0.001, float("nan"))])
def test_long_run_control_with_a_garbled_input_fails(points, tolerance, reach):
    with pytest.raises(ValueError):
        spacing.long_run_control(points, 800e6, tolerance, reach, -1.6)


# OFFSET STEP

def test_mean_step_over_both_signs():
    # 127 steps of 0.25 ps at 9.5 mV/ps give +-301.6 mV about a 2 mV level.
    gain = 9.5e-3 / 1e-12
    top, bottom = 2e-3 + 127 * 0.25e-12 * gain, 2e-3 - 127 * 0.25e-12 * gain
    assert spacing.mean_step(top, bottom, 127, gain) == pytest.approx(0.25e-12)
    assert spacing.mean_step(-top, -bottom, 127, -gain) == pytest.approx(0.25e-12)


def test_a_dac_that_moves_the_wrong_way_fails():
    with pytest.raises(ValueError, match="wrong way"):
        spacing.mean_step(-0.3, 0.3, 127, 9.5e9)


@pytest.mark.parametrize("top, bottom, steps, gain", [(None, -0.3, 127, 9.5e9), (0.3, float("nan"), 127, 9.5e9),
                                                      (0.3, -0.3, 0, 9.5e9), (0.3, -0.3, 127, 0.0)])
def test_mean_step_with_a_missing_input_fails(top, bottom, steps, gain):
    with pytest.raises(ValueError):
        spacing.mean_step(top, bottom, steps, gain)


def dac_ramp(stop=42.6e-9, level=0.265, start=2.6e-9):
    """A-B of a DAC run: held at 0, a ramp from the run to the stop, then held, on a 50 ps grid."""
    time = np.arange(0.0, 43.45e-9, 50e-12)
    ramp = np.clip((time - start) / (stop - start), 0.0, 1.0) * level
    return time, 0.9 + ramp / 2, 0.9 - ramp / 2


def test_settled_difference_reads_the_held_level():
    time, va, vb = dac_ramp()
    assert spacing.settled_difference(time, va, vb, 43.35e-9, 0.625e-9, 1e-3) == pytest.approx(0.265)
    time, va, vb = dac_ramp(level=-0.265)
    assert spacing.settled_difference(time, va, vb, 43.35e-9, 0.625e-9, 1e-3) == pytest.approx(-0.265)


def test_a_dac_run_whose_stop_was_not_taken_fails():
    # The stop taken a cycle late leaves A-B ramping at 6.6 mV/ns at the sample.
    time, va, vb = dac_ramp(stop=43.85e-9, level=0.275)
    with pytest.raises(ValueError, match="still moved"):
        spacing.settled_difference(time, va, vb, 43.35e-9, 0.625e-9, 1e-3)


@pytest.mark.parametrize("span, fraction", [(0.0, 1e-3), (0.625e-9, None), (float("nan"), 1e-3)])
def test_settled_difference_with_a_bad_window_fails(span, fraction):
    time, va, vb = dac_ramp()
    with pytest.raises(ValueError):
        spacing.settled_difference(time, va, vb, 43.35e-9, span, fraction)


def test_settled_difference_outside_the_record_fails():
    time, va, vb = dac_ramp()
    with pytest.raises(ValueError):
        spacing.settled_difference(time, va, vb, 44e-9, 0.625e-9, 1e-3)
    va = va.copy()
    va[-3] = np.nan
    with pytest.raises(ValueError):
        spacing.settled_difference(time, va, vb, 43.35e-9, 0.625e-9, 1e-3)


# NODESETS

def test_initial_levels_take_every_node_at_the_first_point():
    plot = {"time": np.array([0.0, 1e-11]), "v(vbn)": np.array([0.78, 0.79]),
            "v(xring.xbias.mirror)": np.array([0.7, 0.1]), "v(r0p)": np.array([1.8, 1.7]),
            "v(m.xbuffer0.xbase.msky130_fd_pr__pfet_01v8#body)": np.array([1.8, 1.8]),
            "i(vsupply)": np.array([1e-3, 1e-3])}
    levels = spice.initial_levels(plot, skip={"r0p"})
    assert levels == {"vbn": 0.78, "xring.xbias.mirror": 0.7}
    assert spice.nodeset_lines(levels, per_line=1) == [".nodeset v(vbn)=0.78", ".nodeset v(xring.xbias.mirror)=0.7"]
    assert spice.nodeset_lines(levels) == [".nodeset v(vbn)=0.78 v(xring.xbias.mirror)=0.7"]


@pytest.mark.parametrize("plot", [None, {}, {"v(vbn)": np.array([0.78])}, {"time": np.array([0.0])}])
def test_initial_levels_without_a_transient_fail(plot):
    with pytest.raises(spice.SimulationError):
        spice.initial_levels(plot)


# SENSING SCHEDULE

def test_decisions_follow_the_sense_bench():
    import sense
    times = bench.decision_schedule()
    assert times == sense.schedule(sense.PERIOD)
    assert times["stop"] - times["run"] == pytest.approx(32 * sense.PERIOD)
    assert times["swap"] - times["run"] == pytest.approx(16 * sense.PERIOD)


def test_path_lines_are_each_read_once_after_their_select_settles():
    reference, windows, stop = bench.path_schedule()
    assert sorted(bench.PATH_ORDER) == list(range(8))
    order = sorted(range(8), key=lambda line: windows[line][0])
    assert order == list(bench.PATH_ORDER) and windows[order[0]][0] == 0.0 and windows[order[-1]][1] == math.inf
    for line, after in zip(order, order[1:]):
        assert windows[line][1] == windows[after][0]
        assert windows[line][1] >= reference[line] + bench.PERIOD / 4 + bench.PATH_SWITCH - 1e-15
        assert reference[after] - windows[after][0] >= 0.9e-9
    assert stop >= reference[order[-1]] + bench.PERIOD / 4


def test_only_the_decisions_line_is_held_between_e0_and_the_latch():
    times = bench.decision_schedule()
    held = bench.select_points(bench.DECISION_LINE)
    decided = [(time, level.endswith("(1-paths)*1")) for time, level in held]
    assert (times["reset"], True) in decided and (times["latch"], False) in decided
    assert all(not level.endswith("(1-paths)*1") for line in range(8) if line != bench.DECISION_LINE
               for _, level in bench.select_points(line))


def test_sensing_deck_defines_every_subcircuit_it_places():
    import re
    deck = bench.sensing_deck(Path("header.spice"), Path("cells.spice"), 1.8,
                              [("paths.raw", {"paths": 1}, 22e-9, 5e-12, ["v(pa)"])])
    defined = set(re.findall(r"^\.subckt\s+(\S+)", bench.DRIVERS.read_text(), re.MULTILINE))
    placed = {line.split()[-1] for line in deck.splitlines() if line.startswith("x") and "=" not in line}
    assert placed - defined == {"qsp_mux", "qsp_dsc", "qsp_comparator"}


def test_gated_clock_runs_one_cycle_before_and_two_after_each_retimed_edge():
    first, span = bench.control_clock()
    times = bench.decision_schedule()
    edges = [first + n * span + extra for n in range(3) for extra in (0.0, bench.PERIOD, 2 * bench.PERIOD)]
    for name in ("run", "swap", "stop"):
        assert sum(times[name] - bench.PERIOD < edge <= times[name] for edge in edges) == 1
        assert sum(times[name] < edge <= times[name] + bench.PERIOD for edge in edges) == 1
        assert sum(times[name] + bench.PERIOD < edge <= times[name] + 2 * bench.PERIOD for edge in edges) == 1
    cycles = (np.array(edges) - bench.CLOCK_EDGE) / bench.PERIOD
    assert cycles == pytest.approx(np.round(cycles), abs=1e-9)


def test_gated_clock_pulses_are_those_of_the_free_running_clock_in_the_deck():
    deck = bench.sensing_deck(Path("header.spice"), Path("cells.spice"), 1.8,
                              [("dac.raw", {"clocked": 0}, 43.45e-9, 50e-12, ["v(va)"])])
    first, span = bench.control_clock()
    source = next(line for line in deck.splitlines() if line.startswith("vph2 "))
    after = next(line for line in deck.splitlines() if line.startswith("vph2_after "))
    later = next(line for line in deck.splitlines() if line.startswith("vph2_later "))
    assert f"{first - bench.CLOCK_EDGE:.6e}" in source and f"{span - bench.PERIOD:.6e}" in source
    assert f"{first + bench.PERIOD:.6e}+clocked*1" in after and after.rstrip(")").endswith(f"{span:.6e}")
    assert f"{first + 2 * bench.PERIOD:.6e}+clocked*1" in later and later.rstrip(")").endswith(f"{span:.6e}")
    assert source.split()[2] == "ph2_after" and after.split()[2] == "ph2_later" and later.split()[2] == "0"
    assert "alterparam clocked=0" in deck
