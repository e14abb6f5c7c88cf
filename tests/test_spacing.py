from pathlib import Path

import numpy as np
import pytest

from quasp import spacing
from quasp.model import PhaseMap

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


# DECISION READING

def decision_case(held_level=1.3e-3, slope=2e-3 / 1e-9, bit=1):
    time = np.linspace(0, 10e-9, 1001)
    difference = held_level + slope * np.clip(time - 3e-9, 0, 4e-9)
    va = 0.9 + difference / 2
    vb = 0.9 - difference / 2
    cmp = np.where(time > 8.5e-9, 1.8 * bit, 0.0)
    return time, va, vb, cmp


def test_reading_takes_the_integrated_ab_from_the_held_level():
    ab, bit = spacing.integrated_reading(*decision_case(), 2.9e-9, 8.3e-9, 9.5e-9, 1.8)
    assert ab == pytest.approx(8e-3)
    assert bit == 1
    ab, bit = spacing.integrated_reading(*decision_case(-2e-3, -1e-3 / 1e-9, 0), 2.9e-9, 8.3e-9, 9.5e-9, 1.8)
    assert ab == pytest.approx(-4e-3)
    assert bit == 0


def test_reading_with_its_times_swapped_or_outside_the_run_fails():
    with pytest.raises(ValueError):
        spacing.integrated_reading(*decision_case(), 8.3e-9, 2.9e-9, 9.5e-9, 1.8)
    with pytest.raises(ValueError):
        spacing.integrated_reading(*decision_case(), 2.9e-9, 8.3e-9, 12e-9, 1.8)


def test_undecided_comparator_fails():
    time, va, vb, cmp = decision_case()
    with pytest.raises(ValueError, match="undecided"):
        spacing.integrated_reading(time, va, vb, np.full_like(time, 0.9), 2.9e-9, 8.3e-9, 9.5e-9, 1.8)
