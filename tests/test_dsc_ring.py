import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import dsc_ring  # noqa: E402

PERIOD = 1.25e-9


def test_an_arrival_in_ps_becomes_seconds():
    assert dsc_ring.arrival("450", PERIOD) == pytest.approx(450e-12)
    assert dsc_ring.arrival("1200", PERIOD) == pytest.approx(1.2e-9)


def test_an_arrival_outside_the_period_fails():
    with pytest.raises(ValueError, match="outside"):
        dsc_ring.arrival("1250", PERIOD)
    with pytest.raises(ValueError, match="outside"):
        dsc_ring.arrival("-10", PERIOD)


def test_a_garbled_arrival_fails():
    with pytest.raises(ValueError, match="not a number"):
        dsc_ring.arrival("450ps", PERIOD)


def test_alignment_is_the_worst_edge_off_its_place():
    first = 8e-9
    edges = first + np.arange(50) * PERIOD
    assert dsc_ring.alignment(edges, first, PERIOD) == pytest.approx(0, abs=1e-18)
    late = edges.copy()
    late[dsc_ring.SWAP] += 30e-12
    late[dsc_ring.LATCH] -= 70e-12
    assert dsc_ring.alignment(late, first, PERIOD) == pytest.approx(70e-12)
    assert dsc_ring.alignment(edges, first, PERIOD * 1.001) == pytest.approx(dsc_ring.LATCH * PERIOD * 0.001, rel=1e-3)
