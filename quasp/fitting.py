import numpy as np

from quasp.measure import _array, _edges, _number, crossings


# PULSES

def pulses(time, value, level):
    """(rise, fall) of every complete high pulse."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return np.array(pairs).reshape(-1, 2)


def mean_overlap(pulses_a, pulses_b):
    """Mean time that each pulse of a overlaps the pulse of b it meets; fails on a pulse that meets none."""
    a = np.asarray(pulses_a, dtype=float).reshape(-1, 2)
    b = np.asarray(pulses_b, dtype=float).reshape(-1, 2)
    if a.shape[0] == 0 or b.shape[0] == 0:
        raise ValueError("no pulse to compare")
    overlaps = []
    for rise, fall in a:
        meeting = b[(b[:, 0] < fall) & (b[:, 1] > rise)]
        if meeting.shape[0] != 1:
            raise ValueError(f"the pulse at {rise:g} meets {meeting.shape[0]} pulses of the other signal")
        overlaps.append(min(fall, meeting[0, 1]) - max(rise, meeting[0, 0]))
    return float(np.mean(overlaps))


# DELAYS

def edge_delays(input_edges, output_edges):
    """Time from the latest input edge before each output edge."""
    inputs = _edges(input_edges, "input edges")
    outputs = _edges(output_edges, "output edges")
    index = np.searchsorted(inputs, outputs) - 1
    if np.any(index < 0):
        raise ValueError(f"the output edge at {outputs[index < 0][0]:g} has no input edge before it")
    return outputs - inputs[index]


# FITTED LINES

def slope(x, y):
    """Least-squares slope of y against x."""
    x = _array(x, "x", 2)
    y = _array(y, "y", 2)
    if x.size != y.size:
        raise ValueError(f"x has {x.size} values and y {y.size}")
    if np.ptp(x) == 0:
        raise ValueError("x does not vary")
    return float(np.polyfit(x, y, 1)[0])


def crossing_point(points, target):
    """x where the line through the two points nearest the target in y reaches the target."""
    pairs = sorted(((float(x), float(y)) for x, y in points), key=lambda pair: abs(pair[1] - _number(target, "target")))
    if len(pairs) < 2:
        raise ValueError("two points are needed")
    (x0, y0), (x1, y1) = pairs[:2]
    if y1 == y0 or x1 == x0:
        raise ValueError("the two nearest points give no slope")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)


# PUMP WINDOW

def pump_window(voltage, currents, centre, spread, match):
    """(low, high) of the contiguous voltage range around centre where every pair of currents stays
    within spread of the pair's mean at centre and the two of a pair within match of their mean.

    currents is a list of (up, down) pairs, one for each pump, over the voltage points.
    """
    voltage = _array(voltage, "voltage", 3)
    if np.any(np.diff(voltage) <= 0):
        raise ValueError("voltage must increase")
    centre = _number(centre, "centre")
    if not voltage[0] <= centre <= voltage[-1]:
        raise ValueError(f"centre {centre:g} V is outside the sweep")
    middle = int(np.argmin(np.abs(voltage - centre)))
    good = np.ones(voltage.size, dtype=bool)
    for up, down in currents:
        up = _array(up, "up current", voltage.size)
        down = _array(down, "down current", voltage.size)
        if up.size != voltage.size or down.size != voltage.size:
            raise ValueError("a current has another length than the voltage")
        mean = (up + down) / 2
        nominal = mean[middle]
        if nominal <= 0:
            raise ValueError("a pump gives no current at the centre")
        good &= (np.abs(up - down) <= match * mean) \
            & (np.abs(up / nominal - 1) <= spread) & (np.abs(down / nominal - 1) <= spread)
    if not good[middle]:
        raise ValueError(f"the pumps fail their conditions at the centre {centre:.3f} V")
    low = middle
    while low > 0 and good[low - 1]:
        low -= 1
    high = middle
    while high < voltage.size - 1 and good[high + 1]:
        high += 1
    if low == 0 or high == voltage.size - 1:
        raise ValueError("the window reaches an end of the sweep")
    return float(voltage[low]), float(voltage[high])
