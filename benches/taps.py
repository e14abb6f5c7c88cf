#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import fit  # noqa: E402
from quasp import measure, spice  # noqa: E402
from quasp.model.calibration import TRIM_RESET  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402
from quasp.spacing import delays_after, positions  # noqa: E402

DECK = Path(__file__).resolve().parent / "taps.spice"
LEAVES = [
    "qsp_bias", "qsp_delay", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux", "qsp_dsc", "qsp_preset",
    "qsp_loop_filter",
]
REFERENCE_HZ = 100e6
PERIOD = 1 / (fit.DIVIDE * REFERENCE_HZ)
SPACING = PERIOD / 8
CEILING = 5e-12

# PHASE AND SELECTIONS
# The deck selects ph2 with lines 3, 2 and 1 in turn, onto pa, pb and pc. The phases that none of
# these lines selects are the reference for the ring's drift.
PHASE = 2
SELECTIONS = [("pa", (PHASE + 1) % 8), ("pb", PHASE), ("pc", (PHASE - 1) % 8)]
SELECTED = {(line + offset) % 8 for _, line in SELECTIONS for offset in (-1, 0, 1)}
REFERENCES = [phase for phase in range(8) if phase not in SELECTED]

# SCHEDULE
# Seven segments, idle between the selections, from FIRST on. A select line's pass gates take the
# output's level about 0.5 ns after the line's source edge at tt_1v80_27c and 0.67 ns at ss_1v71_105c
# (the outputs' first crossings), so each segment reads the first two edges of each kind from SETTLE
# after its select edge, before the line's next edge. Two edges take one of each TSPC cycle, whose
# state moves an edge by about 0.2 ps. The ring's start-up drift moved the delays of the phases that
# no line selects by up to 0.06 ps against their idle neighbours at tt_1v80_27c, so each segment's
# delay is taken against the mean of those phases. With that reference the segments need not wait
# for the drift to end, and they start three periods in.
FIRST = 3 * PERIOD
SEGMENT = 3 * PERIOD
SETTLE = 1e-9
EDGES = 2
STOP = FIRST + (2 * len(SELECTIONS) + 1) * SEGMENT + 1.5 * PERIOD

# The deck loads the phases with the TSPC stages, mux and DSC that the fit's oscillator runs leave out,
# so the ring runs a little off the fit's frequency.
FREQUENCY_TOLERANCE = 0.01


def segments():
    """(start, stop, output or None) for every segment, idle ones with None."""
    order = [None]
    for output, _ in SELECTIONS:
        order += [output, None]
    return [(FIRST + index * SEGMENT, FIRST + (index + 1) * SEGMENT, output) for index, output in enumerate(order)]


# MEASUREMENT

def segment_edges(times, start, stop, count):
    """Indices of the first count edges at or after start, which must all come before stop."""
    times = np.asarray(times, dtype=float)
    chosen = np.flatnonzero(times >= start)[:count]
    if chosen.size < count or times[chosen[-1]] >= stop:
        inside = np.count_nonzero((times >= start) & (times < stop))
        raise ValueError(f"{inside} edges in [{start:g}, {stop:g}), need {count}")
    return chosen


def matched_mean(times, values, at):
    """Mean of the values of the first edges at or after each time in at, each within a period."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size != values.size:
        raise ValueError(f"{times.size} edges against {values.size} values")
    index = np.searchsorted(times, at)
    if np.any(index >= times.size) or np.any(times[np.minimum(index, times.size - 1)] - at >= PERIOD):
        raise ValueError("a reference phase has no edge within a period of a measured one")
    return float(np.mean(values[index]))


def selection_moves(means, outputs):
    """Each selected segment's mean against the mean of the idle segments on either side.

    means and outputs run in segment order; outputs holds None for an idle segment, and every
    selected segment must sit between two idle ones."""
    if len(means) != len(outputs):
        raise ValueError(f"{len(means)} means against {len(outputs)} segments")
    moves = {}
    for index, output in enumerate(outputs):
        if output is None:
            continue
        if index == 0 or index == len(outputs) - 1 or outputs[index - 1] is not None or outputs[index + 1] is not None:
            raise ValueError(f"selected segment {index} is not between two idle ones")
        if output in moves:
            raise ValueError(f"{output} is selected twice")
        moves[output] = means[index] - (means[index - 1] + means[index + 1]) / 2
    if not moves:
        raise ValueError("no selected segment")
    return moves


def toggles(time, value, level, start, stop):
    """Number of crossings of level inside [start, stop)."""
    edges = measure.crossings(time, value, level, "both")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def path_spread(delays):
    """Largest difference between the delays of the three selected paths."""
    if sorted(delays) != sorted(output for output, _ in SELECTIONS):
        raise ValueError(f"delays for {', '.join(sorted(delays))}, need pa, pb and pc")
    values = list(delays.values())
    return max(values) - min(values)


def check_selection(plot, vdd):
    """Outputs must switch while a line is high and hold while all are low, and a selected line must put
    phases k-1, k and k+1 on pa, pb and pc, or the moves mean nothing."""
    time = vector(plot, "time")
    lines = dict(SELECTIONS)
    for start, stop, selected in segments():
        for output, _ in SELECTIONS:
            count = toggles(time, vector(plot, f"v({output})"), vdd / 2, start + SETTLE, stop)
            if (selected is None and count) or (selected is not None and count < 2):
                expected = "none" if selected is None else "at least 2"
                raise ValueError(f"{output} crossed mid-supply {count} times in [{start:g}, {stop:g}), "
                                 f"expected {expected}")
        if selected is None:
            continue

        # Identical paths delay their own phases alike, so a wrong phase on one output shows as a spacing.
        # An output holds its level until a phase edge changes it, so each path is timed on the phase's
        # first rising edge after the output's first crossing in the segment.
        delays = {}
        for offset, (output, _) in zip((-1, 0, 1), SELECTIONS):
            phase = (lines[selected] + offset) % 8
            wave = vector(plot, f"v({output})")
            following = measure.crossings(time, wave, vdd / 2, "both")
            references = measure.crossings(time, vector(plot, f"v(ph{phase})"), vdd / 2, "rise")
            references = references[references > following[following >= start][0]][:1]
            outputs = measure.crossings(time, wave, vdd / 2, "rise")
            delays[output] = float(np.mean(delays_after(references, outputs, PERIOD)))
        if path_spread(delays) > SPACING / 2:
            spread = ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in delays.items())
            raise ValueError(f"line {lines[selected]} delays its three phases unequally: {spread}")


def phase_delays(plot, vdd, phase, edge):
    """A phase's output edge times and their delays from its buffer's ring crossings."""
    time = vector(plot, "time")
    stage = phase % 4
    inputs = vector(plot, f"v(r{stage}p)") - vector(plot, f"v(r{stage}n)")
    references = measure.crossings(time, inputs if phase < 4 else -inputs, 0.0, edge)
    references = references[references < time[-1] - PERIOD]
    values = delays_after(references, measure.crossings(time, vector(plot, f"v(ph{phase})"), vdd / 2, edge), PERIOD)
    return references + values, values


def edge_moves(plot, vdd):
    """Moves of the phase's rising and falling edges on each output, and its mean delay while idle.

    Each segment's delay is taken against the unselected phases' edges that follow the measured
    ones, which keeps their offsets the same in every segment."""
    spans = segments()
    outputs = [output for _, _, output in spans]
    moves, idle = {}, {}
    for edge in ("rise", "fall"):
        times, values = phase_delays(plot, vdd, PHASE, edge)
        others = [phase_delays(plot, vdd, phase, edge) for phase in REFERENCES]
        means, drift = [], []
        for start, stop, _ in spans:
            chosen = segment_edges(times, start + SETTLE, stop, EDGES)
            means.append(float(np.mean(values[chosen])))
            drift.append(float(np.mean([matched_mean(*other, times[chosen]) for other in others])))
        means, drift = np.array(means), np.array(drift)
        print(f"taps: {edge} delay by segment (ps): " + " ".join(f"{mean * 1e12:.4f}" for mean in means)
              + "; against the unselected phases: " + " ".join(f"{value * 1e12:.4f}" for value in means - drift),
              file=sys.stderr)
        for output, move in selection_moves(means - drift, outputs).items():
            moves[f"{edge} on {output}"] = move
        idle[edge] = float(np.mean(means[[output is None for output in outputs]]))
    return moves, idle


def worst_moves(moves):
    """Largest move magnitude among the rising edges and among the falling ones."""
    worst = {}
    for edge in ("rise", "fall"):
        chosen = {name: abs(move) for name, move in moves.items() if name.split()[0] == edge}
        if not chosen:
            raise ValueError(f"no {edge} move")
        worst[edge] = measure.worst_of(chosen)[1]
    return worst


# MAIN

def deck_parameters(band, vctrl):
    return {
        "band": band, "vctrl": f"{vctrl:.6f}", "reset": TRIM_RESET, "first": f"{FIRST:.6e}",
        "segment": f"{SEGMENT:.6e}", "ceiling": f"{CEILING:g}", "stop": f"{STOP:.6e}",
    }


def main():
    name, vdd, temp = spice.corner()
    directory = spice.workdir("taps")
    header, netlist = spice.includes(directory, LEAVES)
    point = fit.LockPoint(directory, header, netlist, name, vdd, temp, REFERENCE_HZ)
    searched = fit.cpu_seconds()
    print(f"taps: lock point band {point.band}, vctrl {point.vctrl:.4f} V, vbn {point.vbn:.4f} V", file=sys.stderr)

    spice.run(spice.bench_deck(DECK, header, netlist, deck_parameters(point.band, point.vctrl)), directory,
              "taps", ["taps.raw"])
    plot = read_tran(directory / "taps.raw")

    # WHERE THE PHASES LAND
    time = vector(plot, "time")
    edges = [measure.crossings(time, vector(plot, f"v(ph{k})"), vdd / 2, "rise") for k in range(8)]
    position, period = positions(edges, FIRST, STOP - PERIOD)
    if abs(period / PERIOD - 1) > FREQUENCY_TOLERANCE:
        raise ValueError(f"the ring runs at {1 / period / 1e6:.2f} MHz at the lock point")
    print(f"taps: ring at {1 / period / 1e6:.2f} MHz; phases against k T/8 from ph0 (ps): "
          + " ".join(f"{value * 1e12:.2f}" for value in position), file=sys.stderr)

    # MOVES
    check_selection(plot, vdd)
    moves, idle = edge_moves(plot, vdd)
    print(f"taps: ph{PHASE} idle, {idle['rise'] * 1e12:.2f} ps rising and {idle['fall'] * 1e12:.2f} ps falling "
          "from its ring crossing", file=sys.stderr)
    for label, move in moves.items():
        print(f"taps: {label} {move * 1e12:+.4f} ps", file=sys.stderr)
    worst = worst_moves(moves)
    minutes = (searched / 60, (fit.cpu_seconds() - searched) / 60)
    print("taps: %.2f CPU minutes in the lock search and %.2f in the deck" % minutes, file=sys.stderr)
    figures = {"move_rise_ps": worst["rise"] * 1e12, "move_fall_ps": worst["fall"] * 1e12,
               "move_ps": max(worst.values()) * 1e12, "delay_rise_ps": idle["rise"] * 1e12,
               "delay_fall_ps": idle["fall"] * 1e12, "lock_band": point.band, "lock_vctrl_v": point.vctrl,
               "ring_mhz": 1 / period / 1e6}
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, fit.FitError, ValueError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)
