import numpy as np
from scipy.optimize import brentq

from quasp import measure, sensing

PHASES = 8
CODES = 16


# EDGE PAIRS

def delays_after(references, edges, period):
    """Delay from each reference edge to the first edge after it, which must come within a period."""
    references = measure._edges(references, "reference edges")
    edges = measure._edges(edges, "edges")
    period = measure._number(period, "period", positive=True)
    index = np.searchsorted(edges, references, side="right")
    if np.any(index >= edges.size):
        raise ValueError(f"reference at {references[index >= edges.size][0]:g} has no edge after it")
    delays = edges[index] - references
    if np.any(delays >= period):
        raise ValueError(f"reference at {references[delays >= period][0]:g} has no edge within a period")
    return delays


def mean_delay(references, edges, period, start, stop, minimum=1):
    """Mean delay of the edges that follow the references inside [start, stop)."""
    references = measure._edges(references, "reference edges")
    inside = references[(references >= start) & (references < stop)]
    if inside.size < minimum:
        raise ValueError(f"{inside.size} reference edges in [{start:g}, {stop:g}), need {minimum}")
    return float(np.mean(delays_after(inside, edges, period)))


# PHASE POSITIONS

def positions(edges, start, stop):
    """Phase k's mean position against phase 0, less k T / 8, and the period, over [start, stop).

    edges holds the rising edges of phases 0 to 7. Each phase 0 edge in the window is paired
    with the edge of every phase nearest to that phase's slot, so a phase that has moved past
    a neighbour keeps its own place. A position a quarter period or more from its slot cannot
    come from delay spread and fails, as a reversed or badly swapped phase order would.
    """
    if edges is None or len(edges) != PHASES:
        raise ValueError("positions need the edges of eight phases")
    edges = [measure._edges(phase, f"edges of phase {k}", 2) for k, phase in enumerate(edges)]
    zero = edges[0]
    period = float(np.median(np.diff(zero)))
    first = max(phase[0] for phase in edges) + period / 2
    last = min(phase[-1] for phase in edges) - period
    chosen = zero[(zero >= start) & (zero < stop) & (zero >= first) & (zero <= last)]
    if chosen.size == 0:
        raise ValueError(f"no phase 0 edge in [{start:g}, {stop:g}) with edges of every phase around it")
    if chosen.size > 1:
        period = float(np.mean(np.diff(chosen)))
    slots = np.arange(PHASES) * period / PHASES
    position = np.zeros(PHASES)
    for k in range(1, PHASES):
        targets = chosen + slots[k]
        index = np.clip(np.searchsorted(edges[k], targets), 1, edges[k].size - 1)
        before, after = edges[k][index - 1], edges[k][index]
        nearest = np.where(targets - before <= after - targets, before, after)
        position[k] = float(np.mean(nearest - chosen)) - slots[k]
    far = np.flatnonzero(np.abs(position) >= period / 4)
    if far.size:
        raise ValueError(f"phase {far[0]} lies {position[far[0]] * 1e12:.1f} ps from its slot: "
                         "the phase order is wrong")
    return position, period


# TRIM TABLES

def trim_tables(delays):
    """Phase k's buffer delay at each code, codes 0 to 15 in rows, in the model's orientation.

    delays[code][k] is buffer k's delay at that code from its own ring crossing, so the ring's
    own spread drops out. A higher code must give a shorter delay over the whole range, so a
    table that rises from code 0 to 15 (a reversed bit order or a crossed phase) fails.
    """
    table = np.asarray(delays, dtype=float)
    if table.shape != (CODES, PHASES):
        raise ValueError(f"trim delays need {CODES} codes of {PHASES} phases, not {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("a trim delay is not finite")
    rising = np.flatnonzero(table[-1] >= table[0])
    if rising.size:
        raise ValueError(f"buffer {rising[0]} is no faster at code 15 than at code 0")
    return table.T


def bit_model(delay_at, a):
    """Delays at codes 0 to 15 of d(c) = a + (d0 - a) / (1 + sum of b_i x_i), x_i from code 2^i."""
    d0 = delay_at[0]
    x = np.array([(d0 - a) / (delay_at[1 << bit] - a) - 1 for bit in range(4)])
    bits = (np.arange(CODES)[:, None] >> np.arange(4)) & 1
    return a + (d0 - a) / (1 + bits @ x)


def complete_column(delay_at):
    """One buffer's delays at every code from its delays at codes 0, 1, 2, 4, 8 and 15.

    The trim adds binary groups of current to a base current that starves the buffer's ramps, so
    the delay is a fixed part a plus a part inverse to the current, and codes 0 and 2^i give each
    group's share x_i for a given a. Code 15 fixes a. A table that is linear in its bits is the
    limit of a far below every delay, where the groups' steps add.
    """
    span = delay_at[0] - delay_at[15]
    if not all(delay_at[0] > delay_at[1 << bit] > delay_at[15] for bit in range(4)):
        raise ValueError("a trim bit does not shorten the delay between codes 0 and 15")
    low, high = delay_at[15] - 1000 * span, delay_at[15] - 1e-6 * span
    excess = [bit_model(delay_at, a)[15] - delay_at[15] for a in (low, high)]
    if excess[0] < 0 < excess[1]:
        fixed = brentq(lambda a: bit_model(delay_at, a)[15] - delay_at[15], low, high, xtol=1e-9 * span)
        return bit_model(delay_at, fixed)
    if abs(excess[0]) <= 0.01 * span:
        bits = (np.arange(CODES)[:, None] >> np.arange(4)) & 1
        return delay_at[0] + bits @ np.array([delay_at[1 << bit] - delay_at[0] for bit in range(4)])
    raise ValueError(f"code 15 misses its bits' delay by {excess[0] / span:.1%} of the range")


def complete_table(measured):
    """delays[code][k] at codes 0 to 15 from measured, which maps codes 0, 1, 2, 4, 8 and 15 to
    the eight buffers' delays."""
    if measured is None or any(code not in measured for code in (0, 1, 2, 4, 8, 15)):
        raise ValueError("the trim table needs codes 0, 1, 2, 4, 8 and 15")
    known = {code: measure._array(value, f"delays at code {code}", PHASES) for code, value in measured.items()}
    if any(value.size != PHASES for value in known.values()):
        raise ValueError("every measured code needs eight delays")
    table = np.empty((CODES, PHASES))
    for k in range(PHASES):
        table[:, k] = complete_column({code: float(value[k]) for code, value in known.items()})
    return table


def trim_reach(trim_ps, reset):
    """Each buffer's reach from its reset code: how far code 0 moves its phase late and code 15
    moves it early, both positive for a table that falls with the code."""
    table = np.asarray(trim_ps, dtype=float)
    if table.shape != (PHASES, CODES):
        raise ValueError(f"trim tables need {PHASES} buffers of {CODES} codes, not {table.shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError("a trim table holds a value that is not finite")
    if int(reset) != reset or not 0 < reset < CODES - 1:
        raise ValueError(f"the reset code must lie inside 1 to {CODES - 2}")
    return table[:, 0] - table[:, reset], table[:, reset] - table[:, -1]


# LOCK POINT

def pooled_period(edges, start, stop):
    """One period for every phase's rising edges inside [start, stop), by least squares.

    Each phase with two or more edges in the window adds its edges against their cycle numbers
    around its own mean, so a slow ring, where some phases show one edge, still gives a period.
    """
    if edges is None or len(edges) == 0:
        raise ValueError("a period needs the edges of at least one phase")
    numerator = denominator = 0.0
    for k, phase in enumerate(edges):
        phase = measure._edges(phase, f"edges of phase {k}")
        inside = phase[(phase >= start) & (phase < stop)]
        if inside.size >= 2:
            cycles = np.arange(inside.size) - (inside.size - 1) / 2
            numerator += float(np.sum(cycles * (inside - inside.mean())))
            denominator += float(np.sum(cycles ** 2))
    if denominator == 0:
        raise ValueError(f"no phase has two edges in [{start:g}, {stop:g})")
    return numerator / denominator


def _points(points, target):
    if not points:
        raise ValueError("a first run is needed")
    target = measure._number(target, "target", positive=True)
    pairs = [(measure._number(v, "vctrl"), measure._number(f, "frequency", positive=True)) for v, f in points]
    return sorted(pairs, key=lambda pair: abs(pair[1] - target)), target


def secant_slope(points, target):
    """df/dvctrl of the line through the two runs nearest the target frequency; it must fall."""
    pairs, _ = _points(points, target)
    if len(pairs) < 2:
        raise ValueError("two runs are needed for a slope")
    (v0, f0), (v1, f1) = pairs[:2]
    if v1 == v0:
        raise ValueError(f"the two runs nearest the target share vctrl {v0:.4f} V")
    slope = (f1 - f0) / (v1 - v0)
    if slope >= 0:
        raise ValueError(f"the ring does not slow as vctrl rises ({v0:.4f} V {f0 / 1e6:.1f} MHz, "
                         f"{v1:.4f} V {f1 / 1e6:.1f} MHz)")
    return slope


def next_control(points, target, relative_gain):
    """vctrl for the next run toward the target frequency.

    points holds (vctrl, frequency) of earlier runs in one band. From one run the step follows the
    relative gain (df/dvctrl over f, per volt), from more the line through the two nearest the
    target.
    """
    pairs, target = _points(points, target)
    control, frequency = pairs[0]
    if len(pairs) > 1:
        return control + (target - frequency) / secant_slope(pairs, target)
    gain = measure._number(relative_gain, "relative gain")
    if gain >= 0:
        raise ValueError("the relative gain must be negative")
    return control + (target / frequency - 1) / gain


def long_run_control(points, target, tolerance, reach, relative_gain):
    """vctrl for the long run after the last of points, or None while another search run is needed.

    The last run's vctrl serves when it predicts the target within the tolerance. Within reach, the
    next step along the line through the two runs nearest the target serves without a run of its
    own. Further out, the search goes on.
    """
    pairs, target = _points(points, target)
    control, frequency = measure._number(points[-1][0], "vctrl"), measure._number(points[-1][1], "frequency")
    tolerance = measure._number(tolerance, "tolerance", positive=True)
    reach = measure._number(reach, "reach", positive=True)
    miss = abs(frequency / target - 1)
    if miss <= tolerance:
        return control
    if miss <= reach:
        return next_control(pairs, target, relative_gain)
    return None


# SENSING PATH

def path_error(phase_edges, output_edges, period, start, stop):
    """T1 - T2 error that the three selected paths add, per cycle, mean over [start, stop).

    phase_edges and output_edges are the rising edges of phases k-1, k, k+1 and of pa, pb, pc.
    Each path's delay is taken from its phase edge to the next output edge, and the error is
    (dB - dA) - (dC - dB); positive reads as phase k late.
    """
    if phase_edges is None or output_edges is None or len(phase_edges) != 3 or len(output_edges) != 3:
        raise ValueError("a path error needs three phases and three outputs")
    reference = measure._edges(phase_edges[0], "edges of phase k-1")
    reference = reference[(reference >= start) & (reference < stop)]
    if reference.size == 0:
        raise ValueError(f"no edge of phase k-1 in [{start:g}, {stop:g})")
    delays = []
    for phase, output in zip(phase_edges, output_edges):
        phase = measure._edges(phase, "phase edges")
        # The cycle's own edge of each phase is the first at or after phase k-1's.
        index = np.searchsorted(phase, reference)
        if np.any(index >= phase.size):
            raise ValueError("a phase ends before its cycle")
        delays.append(delays_after(phase[index], output, period))
    first, middle, last = delays
    return float(np.mean(2 * middle - first - last))


def triple_offsets(path_errors, shared_ps):
    """Each triple's input-referred offset: its paths' error plus the DSC and comparator's own."""
    errors = measure._array(path_errors, "path errors", PHASES)
    if errors.size != PHASES:
        raise ValueError("eight path errors, one a select line")
    return errors + measure._number(shared_ps, "shared offset")


def settled_difference(time, va, vb, sample, span, fraction):
    """A-B at sample, which must have moved by no more than fraction of itself over the span before it,
    as a run whose integration has stopped does."""
    span = measure._number(span, "span", positive=True)
    fraction = measure._number(fraction, "fraction", positive=True)
    reading = sensing.difference(time, va, vb, sample)
    moved = reading - sensing.difference(time, va, vb, sample - span)
    if abs(moved) > fraction * abs(reading):
        raise ValueError(f"A-B still moved by {moved * 1e3:.3f} mV over the {span * 1e9:.2f} ns before the sample")
    return reading


def mean_step(top, bottom, steps, gain):
    """Mean offset DAC step in seconds of T1-T2, from A-B at +steps and -steps over the gain."""
    top = measure._number(top, f"A-B at +{steps} steps")
    bottom = measure._number(bottom, f"A-B at -{steps} steps")
    steps = measure._number(steps, "steps", positive=True)
    gain = measure._number(gain, "gain")
    if gain == 0:
        raise ValueError("gain is zero")
    step = (top - bottom) / (2 * steps * gain)
    if step <= 0:
        raise ValueError(f"the offset DAC moves the reading the wrong way ({step * 1e12:.3f} ps a step)")
    return step
