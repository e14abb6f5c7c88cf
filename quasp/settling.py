import numpy as np

from quasp.measure import _array, _edges


def paired_errors(ref_edges, fb_edges, cycles):
    """Feedback edge minus reference edge for the first cycles reference edges, positive when feedback lags.

    The first reference edge pairs with its nearest feedback edge and every later one with the
    feedback edge the same count further on, so a cycle slip shows as a step of one period
    rather than folding back inside half a period.
    """
    ref = _edges(ref_edges, "reference edges", 2)
    fb = _edges(fb_edges, "feedback edges")
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError("cycles must be at least 1")
    if ref.size < cycles:
        raise ValueError(f"{ref.size} reference edges, {cycles} needed")

    first = int(np.argmin(np.abs(fb - ref[0])))
    period = float(np.median(np.diff(ref)))
    if abs(fb[first] - ref[0]) >= period / 2:
        raise ValueError(f"the first reference edge at {ref[0]:g} has no feedback edge within half a period")
    if fb.size - first < cycles:
        raise ValueError(f"{fb.size - first} feedback edges from the first pair on, {cycles} needed")
    return fb[first:first + cycles] - ref[:cycles]


def rms_difference_pct(model, run):
    """RMS of model minus run over the RMS of run, in percent."""
    model = _array(model, "model response")
    run = _array(run, "run response")
    if model.size != run.size:
        raise ValueError(f"model has {model.size} cycles and run {run.size}")
    scale = float(np.sqrt(np.mean(run ** 2)))
    if scale == 0:
        raise ValueError("the run's response is zero")
    return 100 * float(np.sqrt(np.mean((model - run) ** 2))) / scale


def phase_crossings(time, cycles):
    """Times at which a phase in cycles rises through each whole number, linearly interpolated."""
    time = _array(time, "time", 2)
    cycles = _array(cycles, "phase", 2)
    if time.size != cycles.size:
        raise ValueError(f"time has {time.size} points and phase {cycles.size}")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    turns = np.floor(cycles)
    index = np.flatnonzero(turns[1:] > turns[:-1])
    if np.any(turns[index + 1] - turns[index] > 1):
        raise ValueError("the phase moves more than a cycle in one step")
    level = turns[index + 1]
    t0, t1 = time[index], time[index + 1]
    p0, p1 = cycles[index], cycles[index + 1]
    return t0 + (level - p0) * (t1 - t0) / (p1 - p0)
