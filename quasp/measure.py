import math

import numpy as np


# INPUT CHECKS

def _array(values, name, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def _edges(edges, name, minimum=1):
    array = _array(edges, name, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} are not in increasing order")
    return array


def _signal(time, value):
    time = _array(time, "time", 2)
    value = _array(value, "value", 2)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points and value {value.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    if time[-1] <= time[0]:
        raise ValueError("time spans no interval")
    return time, value


def _number(value, name, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive")
    return number


def _span(time, start, stop):
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop <= start:
        raise ValueError("stop must come after start")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"[{start:g}, {stop:g}] is outside the record [{time[0]:g}, {time[-1]:g}]")
    return start, stop


def _period(edges):
    return float(np.median(np.diff(edges)))


# EDGES

def crossings(time, value, level, edge):
    """Interpolated times where value crosses level; an empty array when it never does."""
    time, value = _signal(time, value)
    level = _number(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge must be rise, fall or both, not {edge!r}")

    above = value > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    selected = {"rise": rising, "fall": falling, "both": rising | falling}[edge]
    index = np.flatnonzero(selected)

    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def window(edges, start, stop):
    """Edges within [start, stop]; fails when none is inside."""
    edges = _edges(edges, "edges")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if stop < start:
        raise ValueError("stop must not come before start")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size == 0:
        raise ValueError(f"no edge within [{start:g}, {stop:g}]")
    return inside


# PHASE AND FREQUENCY

def phase_errors(ref_edges, fb_edges):
    """Nearest feedback edge minus each reference edge, positive when feedback lags."""
    ref = _edges(ref_edges, "reference edges", 2)
    fb = _edges(fb_edges, "feedback edges")
    half = _period(ref) / 2

    after = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    before = np.clip(after - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    far = np.flatnonzero(np.abs(errors) >= half)
    if far.size:
        raise ValueError(f"reference edge at {ref[far[0]]:g} has no feedback edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise ValueError("two reference edges share one feedback edge")

    # Every feedback edge inside the reference span must pair, so a divider that runs fast fails.
    inside = np.count_nonzero((fb > ref[0] - half) & (fb < ref[-1] + half))
    if inside != ref.size:
        raise ValueError(f"{inside} feedback edges against {ref.size} reference edges")
    return errors


def worst_abs(values):
    """Largest magnitude."""
    return float(np.max(np.abs(_array(values, "values"))))


def mean_frequency(edges):
    """Mean frequency of rising edges."""
    edges = _edges(edges, "edges", 3)
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_error_ppm(edges, target_hz):
    target = _number(target_hz, "target frequency", positive=True)
    return (mean_frequency(edges) / target - 1) * 1e6


# PHASE SPACING

def spacing_differences(edges_a, edges_b, edges_c):
    """T1 - T2 per cycle of a, with T1 = b - a and T2 = c - b taken from the next edges."""
    a = _edges(edges_a, "edges of a", 2)
    b = _edges(edges_b, "edges of b")
    c = _edges(edges_c, "edges of c")
    period = _period(a)

    differences = []
    for index, start in enumerate(a):
        limit = a[index + 1] if index + 1 < a.size else start + period
        later_b = b[b > start]
        if later_b.size == 0:
            raise ValueError(f"no edge of b after a at {start:g}")
        later_c = c[c > later_b[0]]
        if later_c.size == 0:
            raise ValueError(f"no edge of c after b at {later_b[0]:g}")
        if later_c[0] >= limit:
            raise ValueError(f"edges after a at {start:g} are not a, b, c within one period")
        differences.append((later_b[0] - start) - (later_c[0] - later_b[0]))
    return np.array(differences)


# LEVELS

def value_at(time, value, when):
    """Linear interpolation at one time or an array of times."""
    time, value = _signal(time, value)
    points = np.asarray(when, dtype=float)
    if points.size == 0:
        raise ValueError("no time given")
    if not np.all(np.isfinite(points)):
        raise ValueError("a requested time is not finite")
    if np.any(points < time[0]) or np.any(points > time[-1]):
        raise ValueError("a requested time is outside the record")
    result = np.interp(points, time, value)
    return float(result) if result.ndim == 0 else result


def mean_value(time, value, start, stop):
    """Time average of a node between start and stop, trapezoidal."""
    time, value = _signal(time, value)
    start, stop = _span(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(points, time, value), points) / (stop - start))


def decision(time, value, when, vdd):
    """Logic level at one time, 1 or 0; fails between 20% and 80% of vdd."""
    supply = _number(vdd, "vdd", positive=True)
    level = value_at(time, value, _number(when, "when"))
    if level >= 0.8 * supply:
        return 1
    if level <= 0.2 * supply:
        return 0
    raise ValueError(f"undecided level {level:.3f} V at {when:g} s")


# SPECTRUM

def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of one tone over whole periods inside [start, stop]."""
    time, value = _signal(time, value)
    frequency = _number(frequency, "frequency", positive=True)
    start, stop = _span(time, start, stop)
    periods = math.floor((stop - start) * frequency * (1 + 1e-12))
    if periods < 1:
        raise ValueError("window holds less than one period of the tone")

    # The grid leaves out its end point so that it spans whole periods exactly, and it has
    # four points for each simulator step in the window to follow dense steps at edges.
    steps = np.count_nonzero((time >= start) & (time <= stop))
    count = max(64 * periods, 4 * steps)
    grid = start + np.arange(count) * (periods / frequency) / count
    samples = np.interp(grid, time, value)

    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return 2 * abs(phasor) / count


def spur_dbc(ripple_volts, gain_hz_per_volt, reference_hz):
    """Narrow-band FM sideband of a control ripple at the reference frequency."""
    ripple = _number(ripple_volts, "ripple", positive=True)
    gain = abs(_number(gain_hz_per_volt, "gain"))
    reference = _number(reference_hz, "reference frequency", positive=True)
    if gain == 0:
        raise ValueError("gain must not be zero")
    return 20 * math.log10(gain * ripple / (2 * reference))


# POWER

def mean_power(time, current, volts, start, stop):
    """Mean power a supply delivers, from its branch current in ngspice's sign."""
    time, current = _signal(time, current)
    start, stop = _span(time, start, stop)
    if np.ndim(volts) == 0:
        supply = np.full(time.size, _number(volts, "volts"))
    else:
        _, supply = _signal(time, volts)

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    power = -np.interp(points, time, current) * np.interp(points, time, supply)
    return float(np.trapezoid(power, points) / (stop - start))


# SELECTION

def worst_of(values_by_name):
    """Name and value of the largest entry; the first one wins a tie."""
    if not values_by_name:
        raise ValueError("no values to choose from")
    worst_name, worst_value = None, -math.inf
    for name, value in values_by_name.items():
        number = _number(value, f"value of {name}")
        if number > worst_value:
            worst_name, worst_value = name, number
    return worst_name, worst_value
