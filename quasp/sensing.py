import math

import numpy as np

from quasp import measure


# OFFSET CODES

def offset_code(steps, negative_zero=False):
    """dsc_offset for a signed number of steps: bit 7 is the sign (1 negative), bits 6:0 the magnitude."""
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)):
        raise ValueError(f"steps must be an integer, not {steps!r}")
    if not -127 <= steps <= 127:
        raise ValueError(f"{steps} steps is outside -127 to 127")
    if negative_zero:
        if steps != 0:
            raise ValueError("only zero has a negative form")
        return 0x80
    return (0x80 | -steps) if steps < 0 else steps


def code_bits(code):
    """The eight bits of a code, bit 0 first."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255:
        raise ValueError(f"code must be an integer from 0 to 255, not {code!r}")
    return [(code >> bit) & 1 for bit in range(8)]


# GAIN AND OFFSET

def _finite(value, name):
    if value is None:
        raise ValueError(f"{name} is missing")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def gain(ab_positive, ab_negative, difference):
    """A-B per second of T1-T2, from readings at +difference and -difference; signed."""
    positive = _finite(ab_positive, "A-B at the positive difference")
    negative = _finite(ab_negative, "A-B at the negative difference")
    spread = _finite(difference, "difference")
    if spread <= 0:
        raise ValueError("difference must be positive")
    slope = (positive - negative) / (2 * spread)
    if slope == 0:
        raise ValueError("A-B does not move with T1-T2")
    return slope


def offset(ab_positive, ab_negative, slope):
    """Chopped offset referred to T1-T2: the difference at which A-B would be zero, sign flipped.

    A positive offset reads as T1 > T2 when the two spacings are equal.
    """
    positive = _finite(ab_positive, "A-B at the positive difference")
    negative = _finite(ab_negative, "A-B at the negative difference")
    slope = _finite(slope, "gain")
    if slope == 0:
        raise ValueError("gain is zero")
    return (positive + negative) / 2 / slope


def right_sign(decision_positive, decision_negative):
    """1 when T1 > T2 read 1 and T1 < T2 read 0."""
    for value in (decision_positive, decision_negative):
        if value not in (0, 1):
            raise ValueError(f"a decision must be 0 or 1, not {value!r}")
    return int(decision_positive == 1 and decision_negative == 0)


# OFFSET DAC

def dac_steps(readings, slope):
    """Readings (A-B against signed steps) turned into the mean step in seconds of T1-T2 on each side.

    readings maps signed steps to A-B and must hold 0 and at least one step of each sign.
    """
    slope = _finite(slope, "gain")
    if slope == 0:
        raise ValueError("gain is zero")
    if not readings or 0 not in readings:
        raise ValueError("readings need code zero")
    values = {int(step): _finite(value, f"A-B at {step} steps") for step, value in readings.items()}
    top = max(values)
    bottom = min(values)
    if top <= 0 or bottom >= 0:
        raise ValueError("readings need a code of each sign")
    upper = (values[top] - values[0]) / slope / top
    lower = (values[bottom] - values[0]) / slope / bottom
    return upper, lower


def monotonic(levels):
    """1 when every level rises with the code; levels is ordered by signed step."""
    array = np.asarray(levels, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise ValueError("need at least two levels")
    if not np.all(np.isfinite(array)):
        raise ValueError("a level is not finite")
    return int(np.all(np.diff(array) > 0))


def binary_levels(weights):
    """Levels at every signed step from -127 to 127, built from the seven group weights, bit 0 first.

    A negative step mirrors its magnitude's level, so the levels hold only what the groups add up to.
    """
    array = np.asarray(weights, dtype=float)
    if array.shape != (7,):
        raise ValueError("need exactly seven group weights")
    if not np.all(np.isfinite(array)):
        raise ValueError("a weight is not finite")
    magnitudes = np.arange(128)
    positive = ((magnitudes[:, None] >> np.arange(7)) & 1) @ array
    return np.concatenate([-positive[:0:-1], positive])


def worst_dnl(levels):
    """Largest deviation of one step from the mean step, in mean steps."""
    array = np.asarray(levels, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise ValueError("need at least three levels")
    if not np.all(np.isfinite(array)):
        raise ValueError("a level is not finite")
    steps = np.diff(array)
    mean = (array[-1] - array[0]) / (array.size - 1)
    if mean == 0:
        raise ValueError("levels do not move")
    return float(np.max(np.abs(steps / mean - 1)))


# CURRENTS

def window_mean(time, value, start, stop):
    """Mean of a sampled signal over [start, stop], by its integral, so step-to-step ringing averages out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = _finite(start, "start")
    stop = _finite(stop, "stop")
    if stop <= start:
        raise ValueError("stop must come after start")
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("a sample is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window is outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    return float(np.trapezoid(samples, points) / (stop - start))


# READING A DECISION

def difference(time, va, vb, sample):
    """A-B at the sample time."""
    return measure.value_at(time, np.asarray(va, dtype=float) - np.asarray(vb, dtype=float), sample)


def reading(time, va, vb, cmp, sample, read, vdd):
    """A-B just before the latch and the decision read afterwards."""
    return difference(time, va, vb, sample), measure.decision(time, cmp, read, vdd)


def latched_reading(time, va, vb, cmp, clock, vdd, lead, wait):
    """A-B lead before the one rising edge of the latch clock, and the decision wait after it."""
    edges = measure.crossings(time, clock, _finite(vdd, "vdd") / 2, "rise")
    if edges.size != 1:
        raise ValueError(f"{edges.size} rising edges of the latch clock, not one")
    latch = float(edges[0])
    return reading(time, va, vb, cmp, latch - _finite(lead, "lead"), latch + _finite(wait, "wait"), vdd)


# PHASES FROM THE RING

def mean_spacing_difference(edges0, edges1, edges2, start, stop):
    """Mean T1 - T2 over the cycles whose ph0 rising edge lies in [start, stop]."""
    first = measure.window(edges0, _finite(start, "start"), _finite(stop, "stop"))
    if first.size < 2:
        raise ValueError(f"{first.size} ph0 edges between {start:g} and {stop:g} s, need 2")
    return float(np.mean(measure.spacing_differences(first, edges1, edges2)))


def added_load(probe_difference, probe_load, target):
    """Load on ph1 that moves T1 - T2 by target, from the difference that probe_load gave.

    A load on ph1 delays it, so T1 - T2 must grow with it; the line goes through zero, since
    equal loads leave equal spacings.
    """
    difference = _finite(probe_difference, "the probe's T1 - T2")
    load = _finite(probe_load, "the probe's load")
    wanted = _finite(target, "target")
    if load <= 0 or wanted <= 0:
        raise ValueError("the probe's load and the target must be positive")
    if difference <= 0:
        raise ValueError(f"the probe's load moved T1 - T2 by {difference * 1e12:.3f} ps, not later")
    return wanted * load / difference


def checked_difference(value, sign, limit):
    """T1 - T2 of one run, which must have the given sign (+1 or -1) and a size within limit."""
    difference = _finite(value, "T1 - T2")
    if sign not in (1, -1):
        raise ValueError(f"sign must be 1 or -1, not {sign!r}")
    if difference * sign <= 0 or abs(difference) > _finite(limit, "limit"):
        raise ValueError(f"T1 - T2 is {difference * 1e12:.3f} ps, wanted a {'positive' if sign > 0 else 'negative'} "
                         f"difference of at most {limit * 1e12:.2f} ps")
    return difference


def line_through(difference_a, ab_a, difference_b, ab_b):
    """Gain (A-B per second of T1 - T2) and offset of the line through two readings.

    The offset is the difference at which A-B would be zero, sign flipped, as offset gives it.
    """
    da, db = _finite(difference_a, "first T1 - T2"), _finite(difference_b, "second T1 - T2")
    va, vb = _finite(ab_a, "first A-B"), _finite(ab_b, "second A-B")
    if da == db:
        raise ValueError("the two readings have one T1 - T2")
    slope = (va - vb) / (da - db)
    if slope == 0:
        raise ValueError("A-B does not move with T1 - T2")
    return slope, va / slope - da
