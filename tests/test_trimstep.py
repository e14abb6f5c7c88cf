import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import trimstep  # noqa: E402

PS = 1e-12
NS = 1e-9


def code_at(time):
    """The trim code that the bit events hold at a time."""
    code = 0
    for bit, events in enumerate(trimstep.bit_events()):
        level = [value for when, value in events if when <= time][-1]
        code |= level << bit
    return code


# SCHEDULE

def test_every_direction_and_order_at_every_offset():
    events = trimstep.changes()
    assert len(events) == 4 * trimstep.OFFSETS
    for code in (7, 8):
        for bit3_leads in (True, False):
            times = [time for time, new, leads in events if new == code and leads == bit3_leads]
            phases = sorted(round((time - trimstep.FIRST_CHANGE) / PS) % round(trimstep.PERIOD / PS) for time in times)
            assert phases == [round(k * trimstep.PERIOD / trimstep.OFFSETS / PS) for k in range(trimstep.OFFSETS)]


def test_changes_alternate_and_leave_time_to_settle():
    events = trimstep.changes()
    assert [code for _, code, _ in events] == [7, 8] * (2 * trimstep.OFFSETS)
    gaps = np.diff([time for time, _, _ in events])
    assert np.all(gaps > trimstep.SEGMENT - 1 * PS)
    assert trimstep.step_stop() >= events[-1][0] + trimstep.SETTLED + 3 * trimstep.PERIOD


@pytest.mark.parametrize("index, passing", [(0, 0), (1, 15), (2, 15), (3, 0)])
def test_the_skew_passes_through_the_far_code(index, passing):
    time, code, _ = trimstep.changes()[index]
    assert code_at(time - 1 * NS) == (8 if code == 7 else 7)
    assert code_at(time + trimstep.SKEW / 2) == passing
    assert code_at(time + trimstep.SKEW + 1 * NS) == code


# MEASURES

def test_excess_past_either_end_in_both_orders():
    starts = np.arange(10) * NS
    values = np.array([470, 470, 473, 471, 470.5, 470, 470, 469.2, 470, 470]) * PS
    for ends in ((470 * PS, 471 * PS), (471 * PS, 470 * PS)):
        assert trimstep.excess(starts, values, 0, 5 * NS, ends) == pytest.approx(2 * PS)
        assert trimstep.excess(starts, values, 6 * NS, 9 * NS, ends) == pytest.approx(0.8 * PS)


def test_excess_inside_the_ends_is_zero():
    starts = np.arange(4) * NS
    values = np.array([470, 470.5, 471, 471]) * PS
    assert trimstep.excess(starts, values, 0, 3 * NS, (470 * PS, 471 * PS)) == 0


def test_excess_without_an_edge_fails():
    with pytest.raises(ValueError):
        trimstep.excess(np.arange(4) * NS, np.zeros(4), 10 * NS, 12 * NS, (0, 1 * PS))


def test_mean_needs_three_edges():
    starts = np.arange(5) * NS
    values = np.array([1, 2, 3, 4, 5]) * PS
    assert trimstep.mean_in(starts, values, 1 * NS, 3 * NS, "case") == pytest.approx(3 * PS)
    with pytest.raises(ValueError):
        trimstep.mean_in(starts, values, 1 * NS, 2 * NS, "case")
