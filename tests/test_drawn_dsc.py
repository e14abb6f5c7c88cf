import pytest

from quasp import drawn_dsc

PS = 1e-12
MV = 1e-3
NAN = float("nan")


def test_gain_when_both_orders_read_right():
    assert drawn_dsc.signed_gain(30 * MV, -30 * MV, 5 * PS) == pytest.approx(6 * MV / PS, rel=1e-9)


def test_offset_does_not_move_the_gain():
    assert drawn_dsc.signed_gain(40 * MV, -20 * MV, 5 * PS) == pytest.approx(6 * MV / PS, rel=1e-9)


@pytest.mark.parametrize("positive, negative, figure", [
    (-10 * MV, -40 * MV, -2 * MV / PS),     # +5 ps read backwards
    (40 * MV, 10 * MV, -2 * MV / PS),       # -5 ps read backwards
    (-30 * MV, 30 * MV, -6 * MV / PS),      # both backwards: a swapped pair of caps
    (0.0, -30 * MV, 0.0),
])
def test_wrong_sign_reads_zero_or_negative(positive, negative, figure):
    assert drawn_dsc.signed_gain(positive, negative, 5 * PS) == pytest.approx(figure, abs=1e-6)


def test_worse_side_is_reported():
    assert drawn_dsc.signed_gain(-5 * MV, 20 * MV, 5 * PS) == pytest.approx(-4 * MV / PS)
    assert drawn_dsc.signed_gain(-20 * MV, 5 * MV, 5 * PS) == pytest.approx(-4 * MV / PS)


@pytest.mark.parametrize("positive, negative, difference", [
    (None, -30 * MV, 5 * PS), (30 * MV, NAN, 5 * PS), (30 * MV, -30 * MV, 0.0), (30 * MV, -30 * MV, None),
    (20 * MV, 20 * MV, 5 * PS), ("garbled", -30 * MV, 5 * PS),
])
def test_missing_or_garbled_input_fails(positive, negative, difference):
    with pytest.raises((ValueError, TypeError)):
        drawn_dsc.signed_gain(positive, negative, difference)
