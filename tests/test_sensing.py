import sys
from pathlib import Path

import numpy as np
import pytest

from quasp import sensing
from quasp.raw import read_raw

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dsc  # noqa: E402
import dsc_sign  # noqa: E402
import sense  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
MV = 1e-3
NS = 1e-9
NAN = float("nan")
GAIN = 6.4 * MV / PS


# OFFSET CODES

@pytest.mark.parametrize("steps, code", [(0, 0x00), (5, 0x05), (-5, 0x85), (127, 0x7F), (-127, 0xFF), (-1, 0x81)])
def test_offset_code_is_sign_and_magnitude(steps, code):
    assert sensing.offset_code(steps) == code


def test_negative_zero():
    assert sensing.offset_code(0, negative_zero=True) == 0x80


@pytest.mark.parametrize("steps, negative_zero", [(128, False), (-128, False), (1.5, False), (True, False),
                                                  (None, False), (3, True)])
def test_offset_code_rejects(steps, negative_zero):
    with pytest.raises(ValueError):
        sensing.offset_code(steps, negative_zero)


def test_code_bits_lsb_first():
    assert sensing.code_bits(0x85) == [1, 0, 1, 0, 0, 0, 0, 1]
    assert sensing.code_bits(0x7F) == [1, 1, 1, 1, 1, 1, 1, 0]


@pytest.mark.parametrize("code", [256, -1, 2.0, None])
def test_code_bits_rejects(code):
    with pytest.raises(ValueError):
        sensing.code_bits(code)


# GAIN AND OFFSET

def test_gain_known_answer():
    assert sensing.gain(32 * MV, -32 * MV, 5 * PS) == pytest.approx(GAIN, rel=1e-12)


def test_gain_keeps_its_sign_when_the_readings_swap():
    assert sensing.gain(-32 * MV, 32 * MV, 5 * PS) == pytest.approx(-GAIN, rel=1e-12)


def test_gain_counts_the_difference_once_each_way():
    # +-5 ps is 10 ps apart; a slope taken over 5 ps would read twice the gain.
    assert sensing.gain(10 * MV, -22 * MV, 5 * PS) == pytest.approx(3.2 * MV / PS, rel=1e-12)


@pytest.mark.parametrize("positive, negative, difference", [
    (1 * MV, 1 * MV, 5 * PS), (None, 0, 5 * PS), (NAN, 0, 5 * PS), (1 * MV, 0, 0), (1 * MV, 0, -5 * PS),
])
def test_gain_rejects(positive, negative, difference):
    with pytest.raises(ValueError):
        sensing.gain(positive, negative, difference)


def test_offset_known_answer_and_sign():
    # Both readings sit 8 mV high, which reads as T1 > T2 by 1.25 ps.
    assert sensing.offset(40 * MV, -24 * MV, GAIN) == pytest.approx(1.25 * PS, rel=1e-12)
    assert sensing.offset(24 * MV, -40 * MV, GAIN) == pytest.approx(-1.25 * PS, rel=1e-12)


def test_offset_rejects_a_zero_gain():
    with pytest.raises(ValueError):
        sensing.offset(1 * MV, -1 * MV, 0)


@pytest.mark.parametrize("positive, negative, right", [(1, 0, 1), (0, 1, 0), (1, 1, 0), (0, 0, 0)])
def test_right_sign(positive, negative, right):
    assert sensing.right_sign(positive, negative) == right


@pytest.mark.parametrize("positive, negative", [(2, 0), (1, None), (0.5, 0)])
def test_right_sign_rejects(positive, negative):
    with pytest.raises(ValueError):
        sensing.right_sign(positive, negative)


# OFFSET DAC

def test_dac_steps_known_answer_on_each_side():
    readings = {0: 1 * MV, 127: 1 * MV + 127 * 0.28 * PS * GAIN, -127: 1 * MV - 127 * 0.30 * PS * GAIN}
    upper, lower = sensing.dac_steps(readings, GAIN)
    assert upper == pytest.approx(0.28 * PS, rel=1e-9)
    assert lower == pytest.approx(0.30 * PS, rel=1e-9)


def test_dac_steps_follow_a_reversed_dac():
    readings = {0: 0, 127: -127 * 0.28 * PS * GAIN, -127: 127 * 0.28 * PS * GAIN}
    upper, lower = sensing.dac_steps(readings, GAIN)
    assert upper == pytest.approx(-0.28 * PS, rel=1e-9)
    assert lower == pytest.approx(-0.28 * PS, rel=1e-9)


@pytest.mark.parametrize("readings", [{}, {127: 1, -127: -1}, {0: 0, 127: 1}, {0: 0, -127: -1}, {0: NAN, 127: 1, -127: -1}])
def test_dac_steps_rejects(readings):
    with pytest.raises(ValueError):
        sensing.dac_steps(readings, GAIN)


def test_monotonic():
    assert sensing.monotonic([-3, -1, 0, 2, 5]) == 1
    assert sensing.monotonic([-3, -1, -2, 2, 5]) == 0
    assert sensing.monotonic([0, 1, 1, 2]) == 0
    assert sensing.monotonic([5, 2, 0, -1]) == 0


@pytest.mark.parametrize("levels", [[1], [], [0, NAN, 2], [[0, 1], [2, 3]]])
def test_monotonic_rejects(levels):
    with pytest.raises(ValueError):
        sensing.monotonic(levels)


def test_worst_dnl_known_answer():
    assert sensing.worst_dnl(np.arange(10.0)) == pytest.approx(0, abs=1e-12)
    # One step of 2 among steps of 1 over 10 levels: the mean step is 10/9.
    levels = np.concatenate([np.arange(5.0), np.arange(6.0, 11.0)])
    assert sensing.worst_dnl(levels) == pytest.approx(2 / (10 / 9) - 1, rel=1e-9)


@pytest.mark.parametrize("levels", [[0, 1], [1, 1, 1], [0, NAN, 2]])
def test_worst_dnl_rejects(levels):
    with pytest.raises(ValueError):
        sensing.worst_dnl(levels)


# READING A DECISION

def test_reading_takes_a_minus_b_before_the_latch():
    time = np.array([0, 10, 20, 30]) * NS
    va = np.array([1.0, 1.02, 1.04, 1.04])
    vb = np.array([1.0, 0.99, 0.98, 0.98])
    cmp = np.array([0, 0, 0, 1.8])
    difference, bit = sensing.reading(time, va, vb, cmp, 15 * NS, 30 * NS, 1.8)
    assert difference == pytest.approx(0.045, abs=1e-12)
    assert bit == 1


def test_reading_fails_on_an_undecided_output():
    time = np.array([0, 10]) * NS
    with pytest.raises(ValueError):
        sensing.reading(time, [1, 1], [1, 1], [0.9, 0.9], 5 * NS, 10 * NS, 1.8)


def test_difference_is_a_minus_b_in_either_order():
    time = np.array([0, 10, 20]) * NS
    high, low = np.array([1.0, 1.03, 1.05]), np.array([1.0, 0.99, 0.97])
    assert sensing.difference(time, high, low, 15 * NS) == pytest.approx(0.06, abs=1e-12)
    assert sensing.difference(time, low, high, 15 * NS) == pytest.approx(-0.06, abs=1e-12)


@pytest.mark.parametrize("sample", [25 * NS, NAN])
def test_difference_rejects_a_sample_outside_the_record(sample):
    with pytest.raises(ValueError):
        sensing.difference(np.array([0, 10, 20]) * NS, [1, 1, 1], [1, 1, 1], sample)


def test_the_decision_is_read_after_the_latch_and_before_the_end():
    times = sense.schedule()
    assert times["read"] - times["latch"] == pytest.approx(4 * NS)
    assert times["sample"] < times["latch"] < times["read"] < times["end"]


def test_the_dac_runs_end_at_the_latch_and_the_sign_runs_after_the_read():
    sign, times = sense.deck("h", "n", 1.8, [("a.raw", 0, 0, 5 * PS)])
    dac, _ = sense.deck("h", "n", 1.8, [("a.raw", 0, 0, 5 * PS)], until="latch")
    assert f"tran {5 * PS} {times['end']:.6e}" in sign
    assert f"tran {5 * PS} {times['latch']:.6e}" in dac


# READING WHERE THE SEQUENCER READS

def latched(cmp_rise, clock_rises=(40,), stop=52):
    """A record at 0.1 ns steps: A-B ramps to +30 mV by 35 ns, the latch clock rises at each of
    clock_rises and cmp rises at cmp_rise (all in ns)."""
    time = np.arange(0, stop + 0.05, 0.1) * NS
    va = 1.0 + 0.015 * np.clip(time / (35 * NS), 0, 1)
    vb = 2.0 - va
    clock = np.zeros_like(time)
    for rise in clock_rises:
        clock = np.where(time >= rise * NS, 1.8, clock)
    cmp = np.where(time >= cmp_rise * NS, 1.8, 0.0)
    return time, va, vb, cmp, clock


def test_the_latched_reading_takes_the_decision_at_the_wait():
    difference, bit = sensing.latched_reading(*latched(cmp_rise=48), 1.8, 0.1 * NS, 10 * NS)
    assert difference == pytest.approx(0.030, abs=1e-9)
    assert bit == 1


def test_a_decision_that_arrives_after_the_wait_reads_as_the_old_level():
    _, bit = sensing.latched_reading(*latched(cmp_rise=50.5), 1.8, 0.1 * NS, 10 * NS)
    assert bit == 0


def test_the_latched_reading_follows_the_sign_of_a_minus_b():
    time, va, vb, cmp, clock = latched(cmp_rise=60)
    difference, bit = sensing.latched_reading(time, vb, va, cmp, clock, 1.8, 0.1 * NS, 10 * NS)
    assert difference == pytest.approx(-0.030, abs=1e-9)
    assert bit == 0


@pytest.mark.parametrize("clock_rises, stop", [((), 52), ((20, 40), 52), ((40,), 49)])
def test_the_latched_reading_refuses_a_missing_or_doubled_clock_or_a_short_record(clock_rises, stop):
    time, va, vb, cmp, clock = latched(cmp_rise=45, clock_rises=clock_rises, stop=stop)
    if clock_rises == (20, 40):
        clock = np.where((time >= 25 * NS) & (time < 40 * NS), 0.0, clock)
    with pytest.raises(ValueError):
        sensing.latched_reading(time, va, vb, cmp, clock, 1.8, 0.1 * NS, 10 * NS)


def test_the_sign_bench_reads_where_the_sequencer_does():
    deck = dsc_sign.DECK.read_text()
    assert ".param latch={stop+8*period}" in deck
    assert ".param read={latch+8*period}" in deck
    assert ".tran 5p {read+0.2n}" in deck
    assert dsc_sign.LATCH_WAIT == pytest.approx(8 * sense.PERIOD)


def test_the_sign_pair_has_each_sign_of_the_offset_bus():
    (pos_skew, pos_code), (neg_skew, neg_code) = dsc_sign.DECISIONS["pos"], dsc_sign.DECISIONS["neg"]
    assert pos_skew == -neg_skew > 0
    assert (pos_code, neg_code) == (0x00, 0x80)


# DAC CURRENTS FILE

def test_currents_read_a_known_dac():
    currents = dsc.read_currents(CASES / "dac_currents.txt", 1.8)
    assert currents["bit0"] == pytest.approx(50e-9, rel=1e-6)
    assert currents["bit6"] == pytest.approx(64 * 50e-9, rel=1e-6)
    assert currents["bottom"] == pytest.approx(-127 * 50e-9, rel=1e-6)
    assert currents["negative_zero"] == pytest.approx(0, abs=1e-15)


def test_linearity_of_a_known_dac():
    weights, levels, superposition = dsc.dac_linearity(dsc.read_currents(CASES / "dac_currents.txt", 1.8))
    assert weights == pytest.approx([50e-9 * 2 ** bit for bit in range(7)], rel=1e-6)
    assert levels[127 + 100] == pytest.approx(100 * 50e-9, rel=1e-6)
    assert superposition == pytest.approx(0, abs=1e-6)


def test_linearity_finds_a_code_that_does_not_add_up():
    currents = dsc.read_currents(CASES / "dac_currents.txt", 1.8)
    currents["top"] -= 2 * 50e-9
    assert dsc.dac_linearity(currents)[2] == pytest.approx(2, rel=1e-6)


def rewritten(tmp_path, change):
    """The case file with its vectors changed by change(plot), written back as an ASCII raw file."""
    plot = read_raw(CASES / "dac_currents.txt")[0]
    change(plot)
    names = list(plot)
    lines = ["Title: changed case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {plot['time'].size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(plot["time"].size):
        lines.append(f" {point}\t{plot[names[0]][point]:.9e}")
        lines += [f"\t{plot[name][point]:.9e}" for name in names[1:]]
        lines.append("")
    path = tmp_path / "changed.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_rewritten_case_still_reads(tmp_path):
    currents = dsc.read_currents(rewritten(tmp_path, lambda plot: None), 1.8)
    assert currents["bit3"] == pytest.approx(8 * 50e-9, rel=1e-6)


def test_currents_fail_when_the_run_flop_dropped(tmp_path):
    def drop(plot):
        plot["v(xdsc.run_r)"][plot["time"] > dsc.slot_starts()[5]] = 0.2
    with pytest.raises(ValueError):
        dsc.read_currents(rewritten(tmp_path, drop), 1.8)


def test_currents_fail_when_a_code_has_not_settled(tmp_path):
    def ramp(plot):
        time = plot["time"]
        start, length = dsc.slot_starts()[7], dsc.SLOTS["bit6"]
        slot = (time > start) & (time < start + length)
        plot["i(vhold_a)"][slot] += 100e-9 * (time[slot] - start) / length
    with pytest.raises(ValueError):
        dsc.read_currents(rewritten(tmp_path, ramp), 1.8)


def test_currents_fail_on_a_short_file(tmp_path):
    lines = (CASES / "dac_currents.txt").read_text().splitlines(keepends=True)
    short = tmp_path / "short.raw"
    short.write_text("".join(lines[:40]))
    with pytest.raises(ValueError):
        dsc.read_currents(short, 1.8)


def test_currents_fail_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        dsc.read_currents(tmp_path / "none.raw", 1.8)


def test_binary_levels_of_ideal_weights_count_in_units():
    levels = sensing.binary_levels([1, 2, 4, 8, 16, 32, 64])
    assert levels.size == 255
    assert np.array_equal(levels, np.arange(-127, 128))


def test_binary_levels_show_a_short_top_group():
    # A top group one unit short leaves 63 and 64 at the same level.
    levels = sensing.binary_levels([1, 2, 4, 8, 16, 32, 63])
    assert levels[127 + 64] == pytest.approx(levels[127 + 63])
    assert levels[127 - 64] == pytest.approx(levels[127 - 63])
    assert sensing.monotonic(levels) == 0


@pytest.mark.parametrize("weights", [[1, 2, 4, 8, 16, 32], [1, 2, 4, 8, 16, 32, NAN], None])
def test_binary_levels_reject(weights):
    with pytest.raises((ValueError, TypeError)):
        sensing.binary_levels(weights)


# CURRENTS

def test_window_mean_of_a_ramp_and_of_ringing():
    time = np.linspace(0, 10, 101) * NS
    assert sensing.window_mean(time, time / NS, 2 * NS, 6 * NS) == pytest.approx(4, rel=1e-12)
    ringing = 5e-6 + 1e-6 * (-1.0) ** np.arange(101)
    assert sensing.window_mean(time, ringing, 2 * NS, 6 * NS) == pytest.approx(5e-6, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(6 * NS, 2 * NS), (-1 * NS, 2 * NS), (2 * NS, 11 * NS), (NAN, 2 * NS)])
def test_window_mean_rejects(start, stop):
    time = np.linspace(0, 10, 101) * NS
    with pytest.raises(ValueError):
        sensing.window_mean(time, time, start, stop)


# PHASES FROM THE RING

def _edges(first, period, count, shift=0.0):
    return first + shift + period * np.arange(count)


def test_mean_spacing_difference_known_answer():
    period = 1.25 * NS
    ph0 = _edges(1 * NS, period, 10)
    ph1 = _edges(1 * NS, period, 10, period / 8 + 2 * PS)
    ph2 = _edges(1 * NS, period, 10, period / 4)
    # ph1 2 ps late: T1 is 2 ps long and T2 2 ps short
    assert sensing.mean_spacing_difference(ph0, ph1, ph2, 2 * NS, 8 * NS) == pytest.approx(4 * PS, abs=1e-18)


def test_mean_spacing_difference_sign_follows_ph1():
    period = 1.25 * NS
    ph0 = _edges(1 * NS, period, 10)
    ph1 = _edges(1 * NS, period, 10, period / 8 - 3 * PS)
    ph2 = _edges(1 * NS, period, 10, period / 4)
    assert sensing.mean_spacing_difference(ph0, ph1, ph2, 2 * NS, 8 * NS) == pytest.approx(-6 * PS, abs=1e-18)


def test_mean_spacing_difference_takes_only_the_window():
    period = 1.25 * NS
    ph0 = _edges(1 * NS, period, 10)
    late = np.where(ph0 > 6 * NS, 5 * PS, 0.0)
    ph1 = ph0 + period / 8 + late
    ph2 = ph0 + period / 4
    assert sensing.mean_spacing_difference(ph0, ph1, ph2, 1 * NS, 5 * NS) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("start, stop", [(2 * NS, 2.5 * NS), (20 * NS, 30 * NS), (NAN, 8 * NS)])
def test_mean_spacing_difference_rejects_short_or_bad_windows(start, stop):
    period = 1.25 * NS
    ph0 = _edges(1 * NS, period, 10)
    with pytest.raises(ValueError):
        sensing.mean_spacing_difference(ph0, ph0 + period / 8, ph0 + period / 4, start, stop)


def test_mean_spacing_difference_rejects_swapped_phases():
    period = 1.25 * NS
    ph0 = _edges(1 * NS, period, 10)
    with pytest.raises(ValueError):
        sensing.mean_spacing_difference(ph0, ph0 + period / 4, ph0 + period / 8 + period, 2 * NS, 8 * NS)


def test_added_load_known_answer():
    femto = 1e-15
    # 4 fF moved T1 - T2 by 2 ps, so 4 ps needs 8 fF
    assert sensing.added_load(2 * PS, 4 * femto, 4 * PS) == pytest.approx(8 * femto, rel=1e-12)
    assert sensing.added_load(8 * PS, 4 * femto, 4 * PS) == pytest.approx(2 * femto, rel=1e-12)


@pytest.mark.parametrize("difference, load, target", [
    (-2 * PS, 4e-15, 4 * PS), (0.0, 4e-15, 4 * PS), (2 * PS, 0.0, 4 * PS), (2 * PS, 4e-15, -4 * PS),
    (NAN, 4e-15, 4 * PS), (None, 4e-15, 4 * PS),
])
def test_added_load_rejects(difference, load, target):
    with pytest.raises(ValueError):
        sensing.added_load(difference, load, target)


@pytest.mark.parametrize("value, sign", [(4 * PS, 1), (-4 * PS, -1), (5 * PS, 1)])
def test_checked_difference_keeps_a_right_value(value, sign):
    assert sensing.checked_difference(value, sign, 5 * PS) == value


@pytest.mark.parametrize("value, sign", [(4 * PS, -1), (-4 * PS, 1), (5.1 * PS, 1), (-10 * PS, -1), (0.0, 1),
                                         (NAN, 1), (4 * PS, 0)])
def test_checked_difference_rejects(value, sign):
    with pytest.raises(ValueError):
        sensing.checked_difference(value, sign, 5 * PS)


def test_line_through_known_answer():
    # A-B = 10 mV/ps * (x - 1 ps): reads T1 > T2 short, so the offset is -1 ps
    gain, offset = sensing.line_through(4 * PS, 30 * MV, -5 * PS, -60 * MV)
    assert gain == pytest.approx(10 * MV / PS, rel=1e-12)
    assert offset == pytest.approx(-1 * PS, abs=1e-18)


def test_line_through_either_order():
    first = sensing.line_through(4 * PS, 50 * MV, -5 * PS, -40 * MV)
    second = sensing.line_through(-5 * PS, -40 * MV, 4 * PS, 50 * MV)
    assert first == pytest.approx(second)
    assert first[1] == pytest.approx(1 * PS, abs=1e-18)


def test_line_through_agrees_with_the_symmetric_offset():
    slope = sensing.gain(30 * MV, -10 * MV, 2.5 * PS)
    assert sensing.line_through(2.5 * PS, 30 * MV, -2.5 * PS, -10 * MV)[1] == pytest.approx(
        sensing.offset(30 * MV, -10 * MV, slope), abs=1e-18)


@pytest.mark.parametrize("args", [(4 * PS, 30 * MV, 4 * PS, -60 * MV), (4 * PS, 30 * MV, -5 * PS, 30 * MV),
                                  (NAN, 30 * MV, -5 * PS, -60 * MV), (4 * PS, None, -5 * PS, -60 * MV)])
def test_line_through_rejects(args):
    with pytest.raises(ValueError):
        sensing.line_through(*args)
