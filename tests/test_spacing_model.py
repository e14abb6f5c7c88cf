import numpy as np
import pytest

from quasp.model import PhaseMap, Sensor, calibrate, decide

LSB = 2.5
RESET = [8] * 8
FLAT = PhaseMap.linear([0.0] * 8, LSB)


def test_each_triple_reads_its_own_offset():
    sensor = Sensor(0.5, 0.28, triple_ps=(0, 0, 0, -2.0, 0, 0, 0, 3.0))
    assert sensor.reading(0.0, 0, k=3) == pytest.approx(-1.5)
    assert sensor.reading(0.0, 0, k=7) == pytest.approx(3.5)
    assert sensor.reading(0.0, 0, k=15) == pytest.approx(3.5)
    assert decide(FLAT, sensor, RESET, 0, 3) == 0
    assert decide(FLAT, sensor, RESET, 0, 7) == 1


@pytest.mark.parametrize("triple", [(1.0,) * 7, (1.0,) * 7 + (float("nan"),)])
def test_per_triple_offsets_need_eight_finite_values(triple):
    with pytest.raises(ValueError):
        Sensor(0.0, 0.28, triple_ps=triple)


def test_per_triple_offsets_need_the_triple():
    with pytest.raises(ValueError):
        Sensor(0.0, 0.28, triple_ps=(0.0,) * 8).reading(0.0, 0)


def test_equal_triple_offsets_act_as_a_shared_one():
    phase_map = PhaseMap.linear([0.0, 3.1, -2.4, 1.7, 4.2, -3.3, 0.8, -1.9], LSB)
    shared = calibrate(phase_map, Sensor(-2.2, 0.28))
    own = calibrate(phase_map, Sensor(0.0, 0.28, triple_ps=(-2.2,) * 8))
    assert own.worst_ps == shared.worst_ps and own.trims == shared.trims
    assert own.offset_range == shared.offset_range


def test_the_servo_leaves_the_triples_own_offsets_in_the_spacings():
    # The servo nulls only the mean. Every reading settles at zero, so s_(k-1) - s_k = -e_k:
    # +2 ps on triple 1 and -2 ps on triple 7 settle at -1.5, +0.5 x 6, -1.5 ps.
    sensor = Sensor(1.0, 0.28, noise_ps=2.0, triple_ps=(0, 2.0, 0, 0, 0, 0, 0, -2.0))
    result = calibrate(FLAT, sensor, seed=3)
    assert np.array(result.mean_spacing_ps) == pytest.approx([-1.5] + [0.5] * 6 + [-1.5], abs=0.75)
    assert result.offset_range[0] < -1.0 / 0.28 < result.offset_range[1]
