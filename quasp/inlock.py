import math

import numpy as np

from quasp.measure import _array, _edges, _number


# COUNT

def cycle_counts(ref_edges, edges):
    """Edges of another signal within half a reference period either side of each reference edge.

    The window is half open, [edge - T/2, edge + T/2), with T the median reference period, so an
    edge that falls on a boundary is counted once.
    """
    ref = _edges(ref_edges, "reference edges", 2)
    other = _edges(edges, "edges")
    half = float(np.median(np.diff(ref))) / 2
    return np.searchsorted(other, ref + half, side="left") - np.searchsorted(other, ref - half, side="left")


def count_right(ref_edges, ph0_edges, fb_edges, divide):
    """1 when every reference edge has exactly divide ph0 edges and one fb edge around it, else 0."""
    if int(divide) != divide or divide < 1:
        raise ValueError(f"divide must be a positive whole number, not {divide!r}")
    ph0 = cycle_counts(ref_edges, ph0_edges)
    fb = cycle_counts(ref_edges, fb_edges)
    return int(np.all(ph0 == divide) and np.all(fb == 1))


# START

def start_step(frequency_hz, target_hz, gain_hz_per_v):
    """The vctrl step that moves a ring at frequency_hz onto target_hz along the loop's tracked gain."""
    frequency = _number(frequency_hz, "frequency", positive=True)
    target = _number(target_hz, "target frequency", positive=True)
    gain = _number(gain_hz_per_v, "tracked gain")
    if gain == 0:
        raise ValueError("the tracked gain must not be zero")
    return (target - frequency) / gain


def at_target(edges, first_edge, frequency_hz, target_hz):
    """Edge times of a ring at frequency_hz, moved to where a ring at target_hz would place them:
    each edge keeps its count of whole cycles after first_edge."""
    times = _array(edges, "edges")
    first = _number(first_edge, "first edge")
    frequency = _number(frequency_hz, "frequency", positive=True)
    target = _number(target_hz, "target frequency", positive=True)
    return first + (times - first) * frequency / target


# SEQUENCER

def idle_controls():
    """The sensing controls between decisions: caps in reset, nothing selected."""
    changes = {f"sel{line}": [(0.0, 0)] for line in range(8)}
    changes.update({"dsc_reset": [(0.0, 1)], "dsc_run": [(0.0, 0)], "dsc_swap": [(0.0, 0)], "cmp_clk": [(0.0, 0)]})
    return changes


def sequencer_controls(cal_edges, middles, clock_to_q):
    """The calibration sequencer's sensing controls for consecutive decisions, one on each triple
    around middles, as (time, level) changes from the rising cal_clk edges e0 to e4 of each.

    Each decision holds dsc_reset from e0, runs from e1, swaps at e2 and stops at e3. The latch
    flops run on the falling edge after e3: there cmp_clk rises and sel drops, and cmp_clk falls
    at e4, where the next decision starts. The falling edge lies half a cal_clk period after e3.
    """
    edges = _edges(cal_edges, "cal_clk edges", 2)
    middles = [int(middle) for middle in middles]
    if edges.size < 4 * len(middles) + 1:
        raise ValueError(f"{edges.size} cal_clk edges for {len(middles)} decisions, {4 * len(middles) + 1} needed")
    if len(set(middles)) != len(middles) or not all(0 <= middle < 8 for middle in middles):
        raise ValueError(f"middle phases must be distinct, from 0 to 7, not {middles}")
    lag = _number(clock_to_q, "clock to output")
    if lag < 0:
        raise ValueError("the clock to output delay must not be negative")
    changes = idle_controls()
    for decision, middle in enumerate(middles):
        e = edges[4 * decision:4 * decision + 5]
        latch = e[3] + (e[4] - e[3]) / 2
        e, latch = e + lag, latch + lag
        changes[f"sel{middle}"] += [(e[0], 1), (latch, 0)]
        changes["dsc_reset"] += [(e[0], 1), (e[1], 0)]
        changes["dsc_run"] += [(e[1], 1), (e[3], 0)]
        changes["dsc_swap"] += [(e[2], 1), (e[4], 0)]
        changes["cmp_clk"] += [(latch, 1), (e[4], 0)]
    changes["dsc_reset"].append((edges[4 * len(middles)] + lag, 1))

    # Drop changes to the level already held, such as reset rising again at e0.
    for name, wave in changes.items():
        kept = [wave[0]]
        for time, level in wave[1:]:
            if level != kept[-1][1]:
                kept.append((time, level))
        changes[name] = kept
    return changes


# CORRECTION

def corrected(error_before, error_first, error_last, step):
    """True when a step of the reference edge shows in the phase error and the loop then shrinks it.

    Errors are feedback minus reference edge times; step is how far the reference edge moved, later
    being positive, so the error must fall by at least half the step at once and then lose magnitude.
    """
    before = _number(error_before, "error before the step")
    first = _number(error_first, "first error after the step")
    last = _number(error_last, "last error after the step")
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step must not be zero")
    jump = first - before
    return bool(np.sign(jump) == -np.sign(step) and abs(jump) >= abs(step) / 2 and abs(last) < abs(first))


def moved_right(value_before, value_after, step):
    """True when a control voltage moved the way that slows the ring for a later reference edge.

    The ring slows as vctrl and vbp rise, so a later reference edge (positive step) must raise them.
    """
    before = _number(value_before, "value before the step")
    after = _number(value_after, "value after the step")
    step = _number(step, "step")
    if step == 0:
        raise ValueError("step must not be zero")
    return bool(np.sign(after - before) == np.sign(step))


# SENSING

def sense_right(differences, decisions, floor):
    """1 when every decision is 1 for T1 > T2 and 0 for T1 < T2, each |T1 - T2| at least floor, else 0."""
    differences = _array(differences, "spacing differences")
    decisions = np.asarray(decisions)
    if decisions.shape != differences.shape:
        raise ValueError(f"{decisions.size} decisions for {differences.size} spacing differences")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("a decision is neither 0 nor 1")
    floor = _number(floor, "floor", positive=True)
    right = (decisions == (differences > 0)) & (np.abs(differences) >= floor)
    return int(np.all(right))


# SPUR

def spur_dbc(amplitudes, gains, reference_hz):
    """Reference sideband of the ring's frequency ripple, from ripple amplitudes on its control nodes
    and the ring's gain on each.

    The deviations are added in magnitude, which bounds their phasor sum from above.
    """
    amplitudes = _array(amplitudes, "ripple amplitudes")
    gains = _array(gains, "gains")
    if amplitudes.size != gains.size:
        raise ValueError(f"{amplitudes.size} ripple amplitudes for {gains.size} gains")
    if np.any(amplitudes < 0):
        raise ValueError("a ripple amplitude is negative")
    reference = _number(reference_hz, "reference frequency", positive=True)
    deviation = float(np.sum(np.abs(amplitudes * gains)))
    if deviation == 0:
        raise ValueError("no frequency ripple")
    return 20 * math.log10(deviation / (2 * reference))
