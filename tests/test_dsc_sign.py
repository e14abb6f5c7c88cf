import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dsc_sign  # noqa: E402

MV = 1e-3


def test_figures_of_a_right_pair():
    figures, gain = dsc_sign.sign_figures({"pos": (39.323 * MV, 1), "neg": (-56.004 * MV, 0)})
    assert gain == pytest.approx(9.5327e9, rel=1e-4)
    assert figures == {"right_sign": "1", "ab_pos_mv": "39.323", "ab_neg_mv": "-56.004",
                       "gain_mv_per_ps": "9.533", "offset_ps": "-0.875"}


def test_swapped_decisions_read_the_wrong_sign():
    figures, _ = dsc_sign.sign_figures({"pos": (39.323 * MV, 0), "neg": (-56.004 * MV, 1)})
    assert figures["right_sign"] == "0"


def test_the_gain_keeps_the_sign_of_the_readings():
    figures, gain = dsc_sign.sign_figures({"pos": (-5.704 * MV, 0), "neg": (9.847 * MV, 1)})
    assert gain < 0 and figures["gain_mv_per_ps"] == "-1.555"


def test_a_missing_decision_fails():
    with pytest.raises(KeyError):
        dsc_sign.sign_figures({"pos": (39.323 * MV, 1)})


def test_an_undecided_bit_fails():
    with pytest.raises(ValueError, match="0 or 1"):
        dsc_sign.sign_figures({"pos": (39.323 * MV, 1), "neg": (-56.004 * MV, None)})
