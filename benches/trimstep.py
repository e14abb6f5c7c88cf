#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from quasp import measure, spice  # noqa: E402
from quasp.model.calibration import CODES, TRIM_RESET  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402
from quasp.spacing import delays_after  # noqa: E402

DECK = Path(__file__).resolve().parent / "trimstep.spice"
LEAVES = [
    "qsp_bias", "qsp_delay", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux", "qsp_preset", "qsp_loop_filter",
]
REFERENCE_HZ = 100e6
PERIOD = 1 / (fit.DIVIDE * REFERENCE_HZ)
BUFFERS = 8
CEILING = 5e-12

# STATIC CODES
# The eight buffers are alike and see the same ring, so two runs hold the sixteen codes, buffer k at
# code k and at code 8+k. A buffer's delay settles within a few cycles of the start and then drifts
# by under 0.5 ps over 10 ns as the bias settles, alike at every code, and alternates by about 0.2 ps
# between cycles with its TSPC stage's state, so each code is the mean of an even count of edges.
STATIC_FROM = 4e-9
STATIC_EDGES = 4
STATIC_STOP = STATIC_FROM + (STATIC_EDGES + 1) * PERIOD

# CODE STEPS
# One step a buffer, the deck's CODE STEPS: buffers 0 to 3 step from the reset code to the code below
# and back, each with the rising bits first and with the falling bits first, and buffers 4 to 7 repeat
# them half a period later against their own edges and in the other cycle of their TSPC stage, whose
# state moves an edge by about 0.2 ps. The first step waits until the bias has nearly settled, so a
# buffer's own last two edges before its step give its old position in each cycle. The steps come a
# period apart: at tt_1v80_27c the buffers that held their codes moved by under 0.03 ps while the
# others stepped. Each step is watched for WATCH periods, and a move past the old or new position that
# is still growing at the watch's end fails the run.
SKEW = 300e-12
FIRST_STEP = 12.5e-9
SPACING = PERIOD
WATCH = 10
STEPS = [(TRIM_RESET, TRIM_RESET - 1, True), (TRIM_RESET, TRIM_RESET - 1, False),
         (TRIM_RESET - 1, TRIM_RESET, True), (TRIM_RESET - 1, TRIM_RESET, False)] * 2
STEP_STOP = FIRST_STEP + len(STEPS) * SPACING + (WATCH + 1) * PERIOD
# Moves under this share of an lsb are within the cycle-to-cycle alternation and need not have turned.
TURN_FLOOR = 0.1

# Each buffer's delay before its step must agree with the static table's at its code, which comes from
# another buffer, within this share of an lsb.
AGREEMENT = 0.1

# The deck loads the phases with the TSPC stages and mux taps that the fit's oscillator runs leave out,
# so the ring runs a little off the fit's frequency.
FREQUENCY_TOLERANCE = 0.01

RAWS = {"low": "trimstep_low.raw", "high": "trimstep_high.raw", "steps": "trimstep_steps.raw"}


def fail(message):
    print(f"trimstep: {message}", file=sys.stderr)
    sys.exit(1)


# EDGES

def buffer_edges(plot, buffer, vdd):
    """Ring crossings at a buffer's input and the buffer's rising output edges."""
    time = vector(plot, "time")
    stage = buffer % 4
    inputs = vector(plot, f"v(r{stage}p)") - vector(plot, f"v(r{stage}n)")
    if buffer >= 4:
        inputs = -inputs
    outputs = measure.crossings(time, vector(plot, f"v(ph{buffer})"), vdd / 2, "rise")
    return measure.crossings(time, inputs, 0.0, "rise"), outputs


def delays(crossings, outputs, stop):
    """Ring crossings up to a period before stop and the delay of the output edge after each."""
    crossings = crossings[crossings < stop - PERIOD]
    return crossings, delays_after(crossings, outputs, PERIOD)


def mean_of_edges(crossings, values, start, count, name):
    """Mean delay after the first count ring crossings at or after start."""
    chosen = values[crossings >= start][:count]
    if chosen.size < count:
        raise ValueError(f"{name}: {chosen.size} edges after {start:g} s, need {count}")
    return float(np.mean(chosen))


# STATIC CODES

def code_table(low, high):
    """Delays by code from the two static runs: low holds codes 0 to 7 on buffers 0 to 7, high 8 to 15."""
    if len(low) != BUFFERS or len(high) != BUFFERS:
        raise ValueError(f"{len(low)} and {len(high)} buffers, need {BUFFERS} in each run")
    table = np.concatenate([np.asarray(low, dtype=float), np.asarray(high, dtype=float)])
    if not np.all(np.isfinite(table)):
        raise ValueError("a static delay is not finite")
    return table


def step_figures(table):
    """Mean step over the code range, and the worst distance of one step from it in lsb."""
    table = np.asarray(table, dtype=float)
    if table.size != CODES:
        raise ValueError(f"{table.size} codes, need {CODES}")
    steps = table[:-1] - table[1:]
    lsb = float(np.mean(steps))
    if lsb <= 0:
        raise ValueError(f"delay does not fall with code (mean step {lsb * 1e12:.3f} ps)")
    return lsb, float(np.max(np.abs(steps - lsb)) / lsb)


def reach(table, reset):
    """How far the delay moves from the reset code: later at code 0, earlier at the top code."""
    table = np.asarray(table, dtype=float)
    late, early = float(table[0] - table[reset]), float(table[reset] - table[-1])
    if late < 0 or early < 0:
        raise ValueError(f"code {reset} does not lie between the ends of the table")
    return late, early


# CODE STEPS

def excess(values, old, new):
    """Worst distance of a value outside the interval between its old and new positions, and its index.

    old and new hold one position, or one for each value."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no edge across a code step")
    old, new = np.broadcast_to(old, values.shape), np.broadcast_to(new, values.shape)
    outside = np.maximum(0.0, np.maximum(values - np.maximum(old, new), np.minimum(old, new) - values))
    index = int(np.argmax(outside))
    return float(outside[index]), index


def step_time(buffer):
    """When a buffer's first bits move; the second four steps leave one period out."""
    return FIRST_STEP + (buffer + buffer // 4) * SPACING


def step_move(crossings, values, change, shift, floor, name):
    """A step's worst move past its old and new positions, and the mean old and new positions.

    The buffer's edges alternate between two positions, so each edge after change is held against
    the last edge before change in the same cycle, and the new position lies shift from that. Fails
    when the worst move comes in the watch's last third and is over floor.
    """
    times = crossings + values
    before = values[times < change][-2:]
    if before.size < 2:
        raise ValueError(f"{name}: {before.size} edges before the step, need 2")
    watched = values[(times >= change) & (times < change + WATCH * PERIOD)]
    if watched.size < WATCH - 1:
        raise ValueError(f"{name}: {watched.size} edges in the watch, need {WATCH - 1}")
    old = before[np.arange(watched.size) % 2]
    moved, index = excess(watched, old, old + shift)
    if moved > floor and index >= 2 * watched.size // 3:
        raise ValueError(f"{name}: the worst move comes at edge {index + 1} of {watched.size}, "
                         "so it may grow after the watch")
    return moved, float(np.mean(before)), float(np.mean(before)) + shift


# MAIN

def deck_parameters(band, vctrl):
    return {
        "band": band, "vctrl": f"{vctrl:.6f}", "reset": TRIM_RESET, "skew": f"{SKEW:g}",
        "first": f"{FIRST_STEP:.6e}", "spacing": f"{SPACING:.6e}", "ceiling": f"{CEILING:g}",
        "static_stop": f"{STATIC_STOP:.6e}", "step_stop": f"{STEP_STOP:.6e}",
    }


def main():
    name, vdd, temp = spice.corner()
    directory = spice.workdir("trimstep")
    header, netlist = spice.includes(directory, LEAVES)
    point = fit.LockPoint(directory, header, netlist, name, vdd, temp, REFERENCE_HZ)
    searched = fit.cpu_seconds()
    print(f"trimstep: lock point band {point.band}, vctrl {point.vctrl:.4f} V, vbn {point.vbn:.4f} V, "
          f"vtrim {point.vtrim:.4f} V", file=sys.stderr)

    deck = spice.bench_deck(DECK, header, netlist, deck_parameters(point.band, point.vctrl))
    spice.run(deck, directory, "trimstep", list(RAWS.values()))

    # STATIC CODES
    columns = {}
    for run in ("low", "high"):
        plot = read_tran(directory / RAWS[run])
        columns[run] = []
        for buffer in range(BUFFERS):
            crossings, values = delays(*buffer_edges(plot, buffer, vdd), STATIC_STOP)
            columns[run].append(mean_of_edges(crossings, values, STATIC_FROM, STATIC_EDGES, f"{run} buffer {buffer}"))
            if run == "low" and buffer == 0:
                frequency = measure.mean_frequency(crossings[crossings >= STATIC_FROM])
    if abs(frequency * PERIOD - 1) > FREQUENCY_TOLERANCE:
        raise ValueError(f"the ring runs at {frequency / 1e6:.2f} MHz at the lock point")
    table = code_table(columns["low"], columns["high"])
    lsb, dnl = step_figures(table)
    late, early = reach(table, TRIM_RESET)
    print(f"trimstep: ring at {frequency / 1e6:.2f} MHz", file=sys.stderr)
    print("trimstep: delay ps by code: " + " ".join(f"{value * 1e12:.2f}" for value in table), file=sys.stderr)
    print(f"trimstep: from code {TRIM_RESET}, {late * 1e12:.2f} ps later at code 0 and "
          f"{early * 1e12:.2f} ps earlier at code {CODES - 1}", file=sys.stderr)

    # CODE STEPS
    plot = read_tran(directory / RAWS["steps"])
    worst = 0.0
    for buffer, (old, new, rising_first) in enumerate(STEPS):
        label = f"buffer {buffer}, {old} to {new}, {'rising' if rising_first else 'falling'} bits first"
        crossings, values = delays(*buffer_edges(plot, buffer, vdd), STEP_STOP)
        held = mean_of_edges(crossings, values, STATIC_FROM, STATIC_EDGES, label)
        if abs(held - table[old]) > AGREEMENT * lsb:
            raise ValueError(f"{label}: {held * 1e12:.2f} ps at code {old} before its step, "
                             f"{table[old] * 1e12:.2f} ps in the static table")
        change = step_time(buffer)
        moved, start, end = step_move(crossings, values, change, table[new] - table[old], TURN_FLOOR * lsb, label)
        print(f"trimstep: {label}, at {change * 1e9:.2f} ns: {start * 1e12:.2f} to {end * 1e12:.2f} ps, "
              f"{moved * 1e12:.3f} ps past them", file=sys.stderr)
        worst = max(worst, moved)

    minutes = (searched / 60, (fit.cpu_seconds() - searched) / 60)
    print("trimstep: %.2f CPU minutes in the lock search and %.2f in the deck" % minutes, file=sys.stderr)
    figures = {"lsb_ps": lsb * 1e12, "dnl_lsb": dnl, "excess_ps": worst * 1e12, "reach_late_ps": late * 1e12,
               "reach_early_ps": early * 1e12, "reset_code": TRIM_RESET, "lock_band": point.band,
               "lock_vctrl_v": point.vctrl, "ring_mhz": frequency / 1e6}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fit.FitError, ValueError, OSError) as error:
        fail(str(error))
