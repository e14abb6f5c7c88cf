import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from quasp.model import (Circuit, ConstantOscillator, CurveOscillator, Fit, FitError, LinearOscillator, LockDetector, Loop, ModelError,
                         agreement_pct, band_search, cal_clk_levels, count_slips, lock_time, nearest_errors, power_up,
                         start_errors, step_response, temperature_ramp)

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 10e-9
TARGET = 800e6


@pytest.fixture(scope="module")
def fit():
    return Fit.from_toml(CASES / "model_fit_typical.toml")


# STEP RESPONSE

@pytest.mark.parametrize("start", [1.3e-9, -1.3e-9])
def test_step_response_starts_at_the_error_and_settles(fit, start):
    errors = step_response(fit, start, cycles=400, vctrl_v=fit.vctrl_lock_v)
    assert errors[0] == pytest.approx(start, abs=1e-15)
    assert abs(errors[1]) < abs(errors[0])
    assert np.sign(errors[1]) == np.sign(start)
    assert abs(errors[-1]) < 1e-12


def test_step_response_from_the_preset_carries_its_frequency_error(fit):
    # The preset sits 3 mV under the lock point, so the ring starts 5.6 MHz fast and the
    # first feedback period is short by 69 ps.
    errors = step_response(fit, 0.0, cycles=3)
    assert errors[1] == pytest.approx(8 / (TARGET + 1856e6 * 0.003) - PERIOD, rel=1e-6)


def test_pump_mismatch_gives_its_static_phase_offset(fit):
    # Both pumps run for the reset pulse; the integral charge balances when the longer pulse
    # of the weaker side makes up the difference: offset = reset x (up / dn - 1), feedback late.
    for up, dn, expected in ((4.84e-6, 4.4e-6, 200e-12 * 0.1), (4.4e-6, 4.84e-6, -200e-12 * 0.1)):
        case = dataclasses.replace(fit, i_int_up_a=up, i_int_dn_a=dn, pfd_reset_s=200e-12)
        errors = step_response(case, 0.0, cycles=600, vctrl_v=case.vctrl_lock_v)
        assert np.mean(errors[-50:]) == pytest.approx(expected, abs=0.5e-12)


def test_nearest_errors_pair_each_reference_edge():
    ref = np.arange(5) * PERIOD
    fb = ref + np.array([0.3, -0.2, 0.1, 0.0, -0.4]) * PERIOD
    assert nearest_errors(ref, fb) == pytest.approx([0.3 * PERIOD, -0.2 * PERIOD, 0.1 * PERIOD, 0, -0.4 * PERIOD])
    with pytest.raises(ModelError):
        nearest_errors(ref, [])


def test_agreement_known_answer_and_bad_records():
    run = np.array([1.0, -2.0, 3.0, -4.0])
    assert agreement_pct(1.1 * run, run) == pytest.approx(10.0)
    assert agreement_pct(run, 1.1 * run) == pytest.approx(100 * 0.1 / 1.1)
    with pytest.raises(ValueError):
        agreement_pct(run[:3], run)
    with pytest.raises(ValueError):
        agreement_pct(run, np.zeros(4))
    with pytest.raises(ValueError):
        agreement_pct([1.0, math.nan, 1.0, 1.0], run)


def test_ring_with_no_frequency_fails(fit):
    with pytest.raises(ModelError):
        Loop(Circuit.from_fit(fit), LinearOscillator(TARGET, 0.795, -1856e6), 1.3, 0.0)


# TUNING CURVES

def test_curves_interpolate_in_temperature_and_extend_in_vctrl():
    oscillator = CurveOscillator({-40.0: [(0.7, 900e6), (0.8, 700e6)], 27.0: [(0.7, 1000e6), (0.8, 800e6)],
                                  105.0: [(0.7, 1200e6), (0.8, 900e6)]})
    assert oscillator.frequency(0.75, 27.0) == pytest.approx((900e6, -2e9))
    assert oscillator.frequency(0.75, -6.5) == pytest.approx((850e6, -2e9))
    assert oscillator.frequency(0.75, 66.0) == pytest.approx((975e6, -2.5e9))
    assert oscillator.frequency(0.9, 27.0) == pytest.approx((600e6, -2e9))
    assert oscillator.outside_v == pytest.approx(0.1)
    with pytest.raises(FitError):
        oscillator.frequency(0.75, 106.0)


def test_a_band_with_no_curve_fails(fit):
    with pytest.raises(FitError):
        CurveOscillator.from_fit(fit, 6)


# GAINS AT THE ENDS

def with_ends(fit, cold, hot, band=5):
    """fit with band's end gains at -40 and 105 C changed as given."""
    ends = {key: dict(gains) for key, gains in fit.end_gains.items()}
    ends[(band, -40.0)].update(cold)
    ends[(band, 105.0)].update(hot)
    return dataclasses.replace(fit, end_gains=ends)


@pytest.mark.parametrize("cold, hot", [
    (dict(kp_hz_per_v=-600e6, r_ohm=14e3, c2_f=1.2e-12, i_int_up_a=5e-6, i_int_dn_a=4e-6, i_prop_up_a=30e-6,
          i_prop_dn_a=20e-6),
     dict(kp_hz_per_v=-200e6, r_ohm=8e3, c2_f=0.8e-12, i_int_up_a=3e-6, i_int_dn_a=2e-6, i_prop_up_a=16e-6,
          i_prop_dn_a=10e-6)),
    (dict(kp_hz_per_v=-200e6, r_ohm=8e3, c2_f=0.8e-12, i_int_up_a=3e-6, i_int_dn_a=2e-6, i_prop_up_a=16e-6,
          i_prop_dn_a=10e-6),
     dict(kp_hz_per_v=-600e6, r_ohm=14e3, c2_f=1.2e-12, i_int_up_a=5e-6, i_int_dn_a=4e-6, i_prop_up_a=30e-6,
          i_prop_dn_a=20e-6)),
])
def test_circuit_takes_the_end_gains_at_its_temperature(fit, cold, hot):
    circuit = Circuit.from_fit(with_ends(fit, cold, hot), 5)
    middle = {name: (cold[name] + hot[name]) / 2 for name in cold}
    quarter = {name: 0.75 * cold[name] + 0.25 * hot[name] for name in cold}
    for temp, expected in ((-40.0, cold), (105.0, hot), (32.5, middle), (-3.75, quarter)):
        present = circuit.at(temp)
        for name, value in expected.items():
            assert getattr(present, name) == pytest.approx(value, rel=1e-12)
        assert present.c1_f == fit.c1_f
        assert present.pfd_reset_s == fit.pfd_reset_s
    with pytest.raises(FitError):
        circuit.at(106.0)


def test_circuit_without_a_band_keeps_the_corners_lock_point(fit):
    circuit = Circuit.from_fit(fit)
    assert circuit.at(-40.0) is circuit
    assert circuit.at(-40.0).kp_hz_per_v == fit.kp_hz_per_v
    with pytest.raises(FitError):
        Circuit.from_fit(fit, 6)


def test_loop_runs_on_the_gains_at_its_temperature(fit):
    # A loop at either end runs edge for edge as one built from that end's gains alone.
    cold = dict(kp_hz_per_v=-250e6, r_ohm=15e3, c2_f=0.7e-12, i_int_up_a=3e-6, i_int_dn_a=3.3e-6,
                i_prop_up_a=18e-6, i_prop_dn_a=21e-6)
    hot = dict(kp_hz_per_v=-650e6, r_ohm=9e3, c2_f=1.3e-12, i_int_up_a=5.5e-6, i_int_dn_a=5e-6,
               i_prop_up_a=33e-6, i_prop_dn_a=30e-6)
    oscillator = LinearOscillator(TARGET, 0.795, -1856e6)
    ended = Circuit.from_fit(with_ends(fit, cold, hot), 5)
    edges = {}
    for temp, gains in ((-40.0, cold), (105.0, hot)):
        for name, circuit in (("ends", ended), ("alone", Circuit.from_fit(fit, **gains))):
            loop = Loop(circuit, oscillator, 0.80, 1.3e-9, temperature=temp)
            loop.run(40)
            edges[(temp, name)] = np.array(loop.fb_edges[:40])
        assert edges[(temp, "ends")] == pytest.approx(edges[(temp, "alone")], abs=1e-16)
    assert not np.allclose(edges[(-40.0, "ends")], edges[(105.0, "ends")], rtol=0, atol=1e-13)


def test_ramp_with_a_rising_cold_gain_does_not_lock(fit):
    # kp +366 MHz/V at -40 C, as slow process gave with band 7 kept there; -430 MHz/V locks.
    assert temperature_ramp(with_ends(fit, dict(kp_hz_per_v=-430e6), {})).slips == 0
    with pytest.raises(ModelError, match="no lock"):
        temperature_ramp(with_ends(fit, dict(kp_hz_per_v=366e6), {}))


def test_lock_time_keeps_the_corners_lock_point(fit):
    # The cold end's gain belongs to the ramp; a power-up at the corner's temperature ignores it.
    rising = with_ends(fit, dict(kp_hz_per_v=366e6), {}, band=3)
    assert lock_time(rising, errors=[2.5e-9])[0] == lock_time(fit, errors=[2.5e-9])[0]


# BAND SEARCH

def table(*frequencies):
    return dict(enumerate(frequencies)).__getitem__


@pytest.mark.parametrize("frequencies, band, visited", [
    ((810e6, 900e6, 1000e6, 1100e6, 1200e6, 1300e6, 1400e6, 1500e6), 0, [3, 1, 0]),
    ((500e6, 550e6, 600e6, 650e6, 700e6, 730e6, 760e6, 850e6), 7, [3, 5, 6]),
    ((500e6, 550e6, 600e6, 650e6, 700e6, 730e6, 760e6, 780e6), 7, [3, 5, 6]),
    ((600e6, 700e6, 740e6, 760e6, 840e6, 900e6, 960e6, 1000e6), 4, [3, 5, 4]),
    ((600e6, 700e6, 840e6, 900e6, 960e6, 1000e6, 1100e6, 1200e6), 2, [3, 1, 2]),
])
def test_search_keeps_the_slowest_band_that_reaches(frequencies, band, visited):
    search = band_search(table(*frequencies), 100e6, 8)
    assert search.band == band
    assert [visit for visit, _ in search.counts] == visited
    assert search.cycles == 216


def test_search_counts_cal_clk_edges():
    search = band_search(table(*[1000e6] * 8), 100e6, 8)
    assert [count for _, count in search.counts] == [40, 40, 40]
    search = band_search(table(*[500e6] * 8), 100e6, 8)
    assert [count for _, count in search.counts] == [20, 20, 20]


def test_search_without_a_band_fails():
    with pytest.raises(ModelError):
        band_search({3: 800e6}.__getitem__, 100e6, 8)


# LOCK DETECTOR

def detector_edges(period_of_fb, cycles, slip_at=None):
    """Reference edges every 10 ns; feedback edges locked for 200 cycles, then at period_of_fb."""
    ref = np.arange(cycles) * PERIOD
    fb = list(np.arange(200) * PERIOD + 0.1e-9)
    while len(fb) < cycles + 4:
        fb.append(fb[-1] + period_of_fb)
    fb = np.array(fb)
    if slip_at is not None:
        fb = np.delete(fb, slip_at)
    return ref, fb


def lost_at(ref, fb):
    detector = LockDetector()
    locked_at = None
    for index, level in enumerate(cal_clk_levels(fb, ref + PERIOD / 2)):
        locked = detector.sample(level)
        if locked and locked_at is None:
            locked_at = index
        if detector.lost:
            return locked_at, index
    return locked_at, None


def test_detector_locks_after_128_alternations():
    ref, fb = detector_edges(PERIOD, 300)
    locked_at, lost = lost_at(ref, fb)
    assert locked_at == 128
    assert lost is None


@pytest.mark.parametrize("ratio, within", [(1 / 0.96, 13), (1 / 1.02, 26)])
def test_detector_sees_a_frequency_error(ratio, within):
    ref, fb = detector_edges(PERIOD * ratio, 300)
    locked_at, lost = lost_at(ref, fb)
    assert locked_at == 128
    assert lost is not None and 200 < lost <= 200 + within


def test_detector_sees_one_slip():
    ref, fb = detector_edges(PERIOD, 300, slip_at=220)
    _, lost = lost_at(ref, fb)
    assert lost is not None and 220 <= lost <= 222


def test_detector_rejects_a_garbled_sample():
    with pytest.raises(ValueError):
        LockDetector().sample(2)


def test_slips_counted_from_the_phase_error():
    ref = np.arange(100) * PERIOD
    assert count_slips(ref, ref + 1e-9, PERIOD) == 0
    fb = np.delete(ref + 1e-9, 50)
    fb = np.append(fb, fb[-1] + PERIOD)
    assert count_slips(ref, fb, PERIOD) == 1
    assert count_slips(ref, np.arange(110) * PERIOD * 0.97, PERIOD) == 3


# POWER-UP AND RAMP

def test_lock_time_in_lock_from_the_start(fit):
    # Preset at the lock point and no start error: lock after release, one reference edge,
    # 128 alternations from the second sample and the detector's two flops.
    preset = CurveOscillator.from_fit(fit, 3).vctrl_for(TARGET, 27.0, 0.7, 0.85)
    at_lock = dataclasses.replace(fit, search_table_hz={(3, 27.0): 806e6, (1, 27.0): 640e6, (2, 27.0): 720e6},
                                  preset_v=preset)
    run = power_up(at_lock, 27.0, 0.0)
    assert run.search.band == 3
    assert run.locked_s == pytest.approx((216 + 1 + 128.5 + 2) * PERIOD, rel=1e-9)


def test_lock_time_worst_start(fit):
    worst, run = lock_time(fit, errors=start_errors(fit.fref_hz, 4))
    assert run.search.band == 3
    assert (216 + 1 + 128.5 + 2) * PERIOD * (1 - 1e-9) <= worst < 10e-6


def test_lock_time_takes_the_worst_start_in_either_order(fit):
    far = dataclasses.replace(fit, preset_v=0.70)
    early, late = power_up(far, 27.0, -5e-9).locked_s, power_up(far, 27.0, 3.75e-9).locked_s
    assert late > early
    assert lock_time(far, errors=[-5e-9, 3.75e-9])[0] == late
    assert lock_time(far, errors=[3.75e-9, -5e-9])[0] == late


def test_a_band_far_from_target_slips_and_locks_later(fit):
    far = dataclasses.replace(fit, preset_v=0.70)
    run = power_up(far, 27.0, 0.0)
    assert run.locked_s > (216 + 1 + 128.5 + 2) * PERIOD + 0.3e-6


def test_ramp_headroom_is_the_hot_lock_point(fit):
    # Band 5 at 105 C reaches 800 MHz at 0.9714 V on its curve, 18.6 mV under the window top.
    ramp = temperature_ramp(fit, rate_c_per_s=1e7)
    assert ramp.band == 5
    assert ramp.slips == 0
    assert ramp.headroom_v == pytest.approx(0.0186, abs=0.0005)
    narrow = temperature_ramp(dataclasses.replace(fit, window_v=(0.594, 0.950)), rate_c_per_s=1e7)
    assert narrow.headroom_v == pytest.approx(-0.0214, abs=0.0005)
    # Locked at -40 C at 0.8121 V, the lowest vctrl of the ramp, 12.1 mV over a raised window bottom.
    raised = temperature_ramp(dataclasses.replace(fit, window_v=(0.800, 1.2)), rate_c_per_s=1e7)
    assert raised.headroom_v == pytest.approx(0.0121, abs=0.0005)


def test_ramp_too_fast_to_follow_slips(fit):
    # 145 C in 1.45 us moves the lock point by 130 mV, faster than the integral pump follows.
    assert temperature_ramp(fit, rate_c_per_s=1e8).slips > 0


# PUMP CHARGE AGAINST PULSE WIDTH

NS = 1e-9
FC = 1e-15


def charge_tables(int_up, int_dn, prop_up=None, prop_dn=None):
    """Tables at 1, 2 and 3 ns; the proportional ones default to the integral ones times five."""
    def table(charges):
        return tuple(zip((1e-9, 2e-9, 3e-9), (float(f"{charge}e-15") for charge in charges)))
    prop_up = prop_up or [5 * charge for charge in int_up]
    prop_dn = prop_dn or [5 * charge for charge in int_dn]
    return {"int_up": table(int_up), "int_dn": table(int_dn), "prop_up": table(prop_up), "prop_dn": table(prop_dn)}


def test_a_table_gives_the_current_at_each_width(fit):
    # 2, 5 and 9 fC at 1, 2 and 3 ns: 3 uA up to 2 ns, then 4 uA; over a 1 uA scalar, factors 3 and 4.
    case = dataclasses.replace(fit, i_int_up_a=1e-6, pump_charge=charge_tables([2, 5, 9], [1, 2, 3]))
    circuit = Circuit.from_fit(case)
    assert circuit.factor("int_up", 0.0) == pytest.approx(3.0)
    assert circuit.factor("int_up", 1.999 * NS) == pytest.approx(3.0)
    assert circuit.factor("int_up", 2.5 * NS) == pytest.approx(4.0)
    assert circuit.factor("int_up", 50 * NS) == pytest.approx(4.0)
    assert circuit.next_break("int_up", 0.5 * NS) == pytest.approx(1.5 * NS, abs=1e-18)
    assert circuit.next_break("int_up", 2.5 * NS) == math.inf
    assert Circuit.from_fit(fit).factor("int_up", 2.5 * NS) == 1.0


@pytest.mark.parametrize("start, side, charge", [(2.5 * NS, "int_dn", -(2 * 1 + 1 * 0.5)),
                                                 (-2.5 * NS, "int_up", 3 * 2 + 4 * 0.5)])
def test_one_wide_pulse_moves_vctrl_by_the_tables_charge(fit, start, side, charge):
    # Feedback late raises the PFD's up output, which drives the pump's lowering side, and early the
    # raising side; the tables differ, so a swapped side or a lost step of current shows.
    case = dataclasses.replace(fit, pfd_reset_s=0.0, divider_delay_s=0.0,
                               pump_charge=charge_tables([2, 5, 9], [1, 2, 3]))
    loop = Loop.place(Circuit.from_fit(case), ConstantOscillator(TARGET), 0.8, start)
    while not (loop.ref_edges and loop.fb_edges) or loop.up or loop.dn:
        loop._step()
    assert len(loop.ref_edges) == len(loop.fb_edges) == 1
    assert (loop.vctrl - 0.8) * case.c1_f == pytest.approx(charge * FC, rel=1e-9, abs=1e-21)


def test_tables_with_the_scalar_slopes_change_nothing(fit):
    tables = {name: tuple((width, getattr(fit, f"i_{name}_a") * width) for width in (0.5 * NS, 1 * NS, 3 * NS))
              for name in ("int_up", "int_dn", "prop_up", "prop_dn")}
    plain = step_response(fit, 1.3e-9, cycles=80, vctrl_v=0.78)
    shaped = step_response(dataclasses.replace(fit, pump_charge=tables), 1.3e-9, cycles=80, vctrl_v=0.78)
    assert shaped == pytest.approx(plain, abs=1e-16)


def test_a_stronger_wide_pulse_pulls_in_faster(fit):
    # The proportional pump's charge per ns doubles past 1 ns, as at ff_1v89_m40c, so the error of a
    # start far from lock peaks lower.
    flat = {name: tuple((width, getattr(fit, f"i_{name}_a") * width) for width in (0.5 * NS, 1 * NS, 4 * NS))
            for name in ("int_up", "int_dn", "prop_up", "prop_dn")}
    convex = dict(flat)
    for name in ("prop_up", "prop_dn"):
        current = getattr(fit, f"i_{name}_a")
        convex[name] = ((0.5 * NS, current * 0.5 * NS), (1 * NS, current * 1 * NS), (4 * NS, current * 7 * NS))
    errors = {name: step_response(dataclasses.replace(fit, pump_charge=tables), 3e-9, cycles=40, vctrl_v=0.74)
              for name, tables in (("flat", flat), ("convex", convex))}
    assert np.max(np.abs(errors["convex"])) < 0.9 * np.max(np.abs(errors["flat"]))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace('pump = "prop_dn"', 'pump = "prop_down"'), "wrong set of pumps"),
    (lambda text: text.replace('pump = "prop_dn"', 'pump = "prop_up"'), "given twice"),
    (lambda text: text.replace("width_s = [1e-09, 2e-09, 3e-09]\ncharge_c = [2e-15",
                               "width_s = [2e-09, 1e-09, 3e-09]\ncharge_c = [2e-15"), "increasing width"),
    (lambda text: text.replace("charge_c = [2e-15, 5e-15, 9e-15]", "charge_c = [2e-15, 5e-15, 4e-15]"),
     "does not rise"),
    (lambda text: text.replace("charge_c = [2e-15, 5e-15, 9e-15]", "charge_c = [2e-15, 5e-15]"), "differ in length"),
    (lambda text: text.replace('pump = "int_up"', 'pump = "int_up"\nunit = "fC"'), "wrong key set"),
    (lambda text: text.replace("charge_c = [2e-15, 5e-15, 9e-15]", 'charge_c = [2e-15, 5e-15, "9 fC"]'),
     "bad value|invalid"),
])
def test_a_bad_charge_table_fails(tmp_path, fit, change, message):
    path = tmp_path / "fit.toml"
    dataclasses.replace(fit, pump_charge=charge_tables([2, 5, 9], [1, 2, 3])).to_toml(path)
    assert Fit.from_toml(path).pump_charge == dataclasses.replace(
        fit, pump_charge=charge_tables([2, 5, 9], [1, 2, 3])).pump_charge
    path.write_text(change(path.read_text()))
    with pytest.raises(FitError, match=message):
        Fit.from_toml(path)
