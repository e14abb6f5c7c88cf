import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import fit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def bench(tmp_path):
    return fit.Bench(tmp_path, CASES / "ports.spice", CASES / "ports.spice", "tt_1v80_27c", 1.8, 27.0, 100e6)


def test_ports_follow_continuation_lines_and_skip_parameters():
    ports = fit.subcircuit_ports(CASES / "ports.spice")
    assert ports["cell_a"] == ["in", "out", "vdd", "vss"]
    assert ports["cell_b"] == ["ref", "fb", "up", "dn", "vdd", "vss"]


def test_instance_keeps_port_order_and_renames(tmp_path):
    line = bench(tmp_path).instance("pump", "cell_b", up="dn", dn="up", vss="0")
    assert line == "xpump ref fb dn up vdd 0 cell_b"


def test_instance_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(fit.FitError):
        bench(tmp_path).instance("one", "cell_c")


def test_instance_with_an_unknown_port_fails(tmp_path):
    with pytest.raises(fit.FitError):
        bench(tmp_path).instance("one", "cell_a", vbn="0")


def test_band_codes_are_little_endian(tmp_path):
    assert fit.bits(6, 3) == [0, 1, 1]
    assert fit.bits(1, 3) == [1, 0, 0]


def test_pfd_load_holds_every_other_input_low(tmp_path):
    line = bench(tmp_path).pfd_load()
    assert line == "xpfd 0 fb preset 0 pfd_up pfd_upb pfd_dn pfd_dnb vdd 0 qsp_pfd"


def test_runs_away_from_the_corner_are_named_by_temperature(tmp_path):
    assert bench(tmp_path).named("bias", 27.0) == "bias"
    assert bench(tmp_path).named("bias", -40.0) == "bias-40"
    assert bench(tmp_path).named("gate", 105.0) == "gate105"


def test_end_gains_take_each_measurement_under_its_own_name():
    bias = {"vbn": 0.79, "vbp": 0.81, "r_ohm": 12e3, "c_vbp_f": 0.2e-12}
    loads = {"vbn": 0.37e-12, "vbp": 0.1e-12}
    currents = {"int_up": 4.5e-6, "int_dn": 4.1e-6, "prop_up": 22e-6, "prop_dn": 27e-6}
    gains = fit.gains_at_lock(0.83, bias, 5.0e9, -0.59e9, loads, currents, 0.6e-12)
    assert gains == {"vctrl_v": 0.83, "vbn_v": 0.79, "vbp_v": 0.81, "kn_hz_per_v": 5.0e9, "kp_hz_per_v": -0.59e9,
                     "r_ohm": 12e3, "c2_f": pytest.approx(0.9e-12, rel=1e-12), "i_int_up_a": 4.5e-6,
                     "i_int_dn_a": 4.1e-6, "i_prop_up_a": 22e-6, "i_prop_dn_a": 27e-6}
    with pytest.raises(KeyError):
        fit.gains_at_lock(0.83, bias, 5.0e9, -0.59e9, loads, {"int_up": 4.5e-6}, 0.6e-12)


# PUMP CHARGE

def detector_charges(up_ua, dn_ua, wide_ua):
    """Charges of a pump pair whose sides run at up_ua and dn_ua uA up to 50 ps, half of that to
    1.2 ns and wide_ua past it."""
    charges = {}
    for kind, scale in (("int", 1.0), ("prop", 5.0)):
        by_offset = {}
        for offset in fit.DETECTOR_OFFSETS:
            width = abs(offset)
            current = up_ua if offset < 0 else dn_ua
            charge = scale * 1e-6 * (current * min(width, 50e-12) + current / 2 * min(max(width - 50e-12, 0.0), 1.15e-9)
                                     + wide_ua * max(width - 1.2e-9, 0.0))
            by_offset[offset] = charge if offset < 0 else -charge
        charges[kind] = by_offset
    return charges


@pytest.mark.parametrize("up_ua, dn_ua", [(4.0, 6.0), (6.0, 4.0)])
def test_pump_charges_give_each_side_its_current_at_lock_and_table(up_ua, dn_ua):
    currents, tables = fit.pump_charges(detector_charges(up_ua, dn_ua, 20.0))
    assert currents["int_up"] == pytest.approx(up_ua * 1e-6) and currents["int_dn"] == pytest.approx(dn_ua * 1e-6)
    assert currents["prop_up"] == pytest.approx(5 * up_ua * 1e-6)
    assert currents["prop_dn"] == pytest.approx(5 * dn_ua * 1e-6)
    widths = sorted({abs(offset) for offset in fit.DETECTOR_OFFSETS})
    assert [width for width, _ in tables["int_dn"]] == widths
    assert dict(tables["int_up"])[1.2e-9] == pytest.approx(up_ua * 1e-6 * 0.625e-9, abs=1e-21)
    assert dict(tables["int_dn"])[25e-12] == pytest.approx(dn_ua * 1e-6 * 25e-12, abs=1e-21)
    assert tables["prop_dn"][-1][1] == pytest.approx(5e-6 * (dn_ua * 0.625e-9 + 20.0 * 2.8e-9), abs=1e-21)


def test_the_current_at_lock_is_a_line_through_zero():
    # 0.05 fC more at 25 and 50 ps on the raising side: 0.05 fC x (25 + 50) ps / (25^2 + 50^2) ps^2 = 1.2 uA.
    charges = detector_charges(4.0, 6.0, 20.0)
    for offset in (-25e-12, -50e-12):
        charges["int"][offset] += 0.05e-15
    currents, _ = fit.pump_charges(charges)
    assert currents["int_up"] == pytest.approx(5.2e-6) and currents["int_dn"] == pytest.approx(6e-6)


def test_the_detector_run_reaches_the_lock_widths_on_both_sides():
    for width in fit.LOCK_WIDTHS:
        assert width < 0.1e-9
        assert width in fit.DETECTOR_OFFSETS and -width in fit.DETECTOR_OFFSETS


def test_a_missing_lock_width_fails():
    charges = detector_charges(4.0, 6.0, 20.0)
    del charges["prop"][50e-12]
    with pytest.raises(fit.FitError, match="prop_dn pump has no charge at 50 ps"):
        fit.pump_charges(charges)


def test_pump_charges_that_fall_with_the_width_fail():
    charges = detector_charges(4.0, 6.0, 20.0)
    charges["prop"][4e-9] = charges["prop"][2.5e-9] / 2
    with pytest.raises(fit.FitError, match="prop_dn"):
        fit.pump_charges(charges)
    charges = detector_charges(4.0, 6.0, 20.0)
    charges["int"] = {offset: -charge for offset, charge in charges["int"].items()}
    with pytest.raises(fit.FitError, match="does not follow"):
        fit.pump_charges(charges)


# TUNING CURVES

def test_curve_points_average_points_closer_than_the_spacing():
    def flat(points):
        return [value for point in points for value in point]
    points = [(0.971, 382e6), (0.8372, 601e6), (0.8379, 602e6), (0.90, 500e6)]
    assert flat(fit.curve_points(points)) == pytest.approx(flat([(0.83755, 601.5e6), (0.90, 500e6), (0.971, 382e6)]))
    chained = [(0.80, 800e6), (0.80 + 0.99 * fit.CURVE_SPACING, 790e6), (0.80 + 1.5 * fit.CURVE_SPACING, 780e6)]
    assert flat(fit.curve_points(chained)) == pytest.approx([0.80 + 2.49 / 3 * fit.CURVE_SPACING, 790e6])
    assert fit.curve_points([(0.81, 780e6), (0.80, 800e6)]) == [(0.80, 800e6), (0.81, 780e6)]


def test_lock_through_two_close_points_takes_a_spread_point(tmp_path, monkeypatch):
    # The ring runs 600 MHz at 0.8366 V and falls 1650 MHz/V; the second point's count scatters to
    # 601.05 MHz 0.7 mV from the first, a slope of nearly zero through the pair alone.
    def frequency(vctrl):
        return 601.05e6 if abs(vctrl - 0.8379) < 2e-4 else 600e6 - 1650e6 * (vctrl - 0.8366)

    runs = []

    def tracking(band, temp, vctrl, guess, margin, name, fast=fit.FAST_MARGIN):
        runs.append(vctrl)
        return fit.Point(band, temp, vctrl=vctrl, frequency=frequency(vctrl))

    target_bench = fit.Bench(tmp_path, CASES / "ports.spice", CASES / "ports.spice", "tt_1v80_27c", 1.8, -40.0, 75e6)
    monkeypatch.setattr(target_bench, "tracking", tracking)
    known = [fit.Point(1, -40.0, vctrl=0.8372, frequency=601e6)]
    vctrl, points = target_bench.lock(1, -40.0, known, "lock")
    assert vctrl == pytest.approx(0.8366, abs=2e-3)
    assert runs[-1] == pytest.approx(runs[0] + fit.GAIN_STEP)
    assert len(fit.curve_points((point.vctrl, point.frequency) for point in points)) == 2
