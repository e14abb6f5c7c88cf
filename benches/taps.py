#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

LEAVES = ["qsp_bias", "qsp_phase_buffer", "qsp_tspc_div2", "qsp_mux", "qsp_dsc"]
DRIVERS = Path(__file__).resolve().parent / "lib" / "drivers.spice"

# RING-LIKE SOURCE
PERIOD = 1.25e-9
SPACING = PERIOD / 8
SWING = 0.8
EDGE = 125e-12
FIRST_EDGE = 0.5e-9
SOURCE_OHMS = 1000

# BIAS AND CODE
# vctrl near the centre of the control window, scaled with vdd.
CONTROL_AT_1V8 = 0.75
CONTROL_OHMS = 10e3
BAND = 3
TRIM = 8
LOGIC_OHMS = 1000
LOGIC_EDGE = 100e-12

# PHASES
# The buffered phase is ph2. The other seven mux inputs come from bench drivers placed 45 degrees
# apart around where ph2 lands at tt_1v80_27c, so that the taps around it switch as in the macro.
PHASE = 2
BUFFER_DELAY = 485e-12
PHY_LOAD = 50e-15

# SCHEDULE
# Idle, then each of the three lines that pick ph2 (onto pa, pb and pc), with idle between.
# The first cycle after a select change is not measured.
START_CYCLES = 4
SEGMENT_CYCLES = 2
SKIP_CYCLES = 1
SELECTIONS = [("pa", (PHASE + 1) % 8), ("pb", PHASE), ("pc", (PHASE - 1) % 8)]

STEP = 5e-12


def segments():
    """(start, stop, output or None) for every segment, idle ones with None."""
    order = [None]
    for output, _ in SELECTIONS:
        order += [output, None]
    first = FIRST_EDGE + START_CYCLES * PERIOD - PERIOD / 2
    return [
        (first + index * SEGMENT_CYCLES * PERIOD, first + (index + 1) * SEGMENT_CYCLES * PERIOD, output)
        for index, output in enumerate(order)
    ]


def stop_time():
    """One period past the last segment, so its last edges are complete."""
    return segments()[-1][1] + PERIOD


def pwl(events, vdd):
    """Logic levels as (time, bit) pairs, first at time zero, into PWL points with real edges."""
    level = events[0][1]
    points = [f"0 {level * vdd:g}"]
    for time, new in events[1:]:
        points.append(f"{time:.6e} {level * vdd:g}")
        points.append(f"{time + LOGIC_EDGE:.6e} {new * vdd:g}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def select_events():
    """Events of each select line: high over the segment of its output, else low."""
    events = {line: [(0, 0)] for line in range(8)}
    lines = dict((output, line) for output, line in SELECTIONS)
    for start, stop, output in segments():
        if output is not None:
            events[lines[output]] += [(start, 1), (stop, 0)]
    return events


def deck(header, netlist, vdd):
    low = vdd - SWING
    pulse = f"{EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g}"
    band = [(BAND >> k) & 1 for k in range(3)]
    trim = [(TRIM >> k) & 1 for k in range(4)]
    lines = [
        "taps: one phase buffer on its product load, with the mux selecting it and idle",
        f".include {header}",
        f".include {netlist}",
        f".include {DRIVERS}",
        "",
        "* SUPPLIES",
        f"vsupply vdd 0 {vdd}",
        f"vbench vbench 0 {vdd}",
        "vground vss 0 0",
        "",
        "* RING-LIKE SOURCE",
        f"vsourcep sourcep 0 pulse({low:g} {vdd:g} {FIRST_EDGE:g} {pulse})",
        f"vsourcen sourcen 0 pulse({vdd:g} {low:g} {FIRST_EDGE:g} {pulse})",
        f"rsourcep sourcep inp {SOURCE_OHMS:g}",
        f"rsourcen sourcen inn {SOURCE_OHMS:g}",
        "",
        "* BIAS AND CODE",
        f"vcontrol control 0 {CONTROL_AT_1V8 * vdd / 1.8:.6f}",
        f"rcontrol control vctrl {CONTROL_OHMS:g}",
    ]
    for k, bit in enumerate(band):
        lines += [f"vband{k} bandsource{k} 0 {bit * vdd:g}", f"rband{k} bandsource{k} band{k} {LOGIC_OHMS:g}"]
    for k, bit in enumerate(trim):
        lines += [f"vtrim{k} trimsource{k} 0 {bit * vdd:g}", f"rtrim{k} trimsource{k} trim{k} {LOGIC_OHMS:g}"]
    lines += [
        "xbias vctrl vbp vbn vcp vtrim band0 band1 band2 vdd vss qsp_bias",
        "",
        "* BUFFER AND ITS LOAD",
        f"xbuffer inp inn ph{PHASE} trim0 trim1 trim2 trim3 vbn vtrim vdd vss qsp_phase_buffer",
        f"cphy ph{PHASE} vss {PHY_LOAD:g}",
        f"xdivider ph{PHASE} divider_q vdd vss qsp_tspc_div2",
        "",
        "* OTHER PHASES",
    ]
    width = PERIOD / 2 - LOGIC_EDGE
    centre = FIRST_EDGE + BUFFER_DELAY
    for phase in range(8):
        if phase == PHASE:
            continue
        delay = (centre + (phase - PHASE) * SPACING) % PERIOD
        lines += [
            f"vphase{phase} phasesource{phase} 0 pulse(0 {vdd:g} {delay:.6e} {LOGIC_EDGE:g} {LOGIC_EDGE:g} "
            f"{width:.6e} {PERIOD:g})",
            f"xphase{phase} phasesource{phase} ph{phase} vbench vss bench_driver",
        ]
    lines += ["", "* SELECT LINES"]
    for line, events in select_events().items():
        lines += [f"vsel{line} selsource{line} 0 {pwl(events, vdd)}", f"xsel{line} selsource{line} sel{line} vbench vss bench_driver"]
    phases = " ".join(f"ph{phase}" for phase in range(8))
    selects = " ".join(f"sel{line}" for line in range(8))
    offsets = " ".join(f"offset{bit}" for bit in range(8))
    lines += [
        "",
        "* MUX AND DSC",
        "* The DSC is held in reset, as between decisions, and loads pa, pb and pc as it does in one.",
        f"xmux {phases} {selects} pa pb pc vdd vss qsp_mux",
        f"xdsc pa pb pc dsc_reset dsc_run dsc_swap {offsets} va vb vdd vss qsp_dsc",
        f"rreset vdd dsc_reset {LOGIC_OHMS:g}",
        f"rrun vss dsc_run {LOGIC_OHMS:g}",
        f"rswap vss dsc_swap {LOGIC_OHMS:g}",
        *[f"roffset{bit} vss offset{bit} {LOGIC_OHMS:g}" for bit in range(8)],
        "",
        ".options method=trap",
        ".control",
        "set filetype=binary",
        f"tran {STEP:g} {stop_time():.6e} 0 {STEP:g}",
        "write taps.raw v(sourcep) v(sourcen) " + " ".join(f"v(ph{phase})" for phase in range(8)) + " v(pa) v(pb) v(pc)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# MEASUREMENT

def delays_after(references, edges, period):
    """Delay from each reference to the first edge after it, which must come within a period."""
    references = np.asarray(references, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if references.size == 0:
        raise ValueError("no reference edge")
    if edges.size == 0:
        raise ValueError("no output edge")
    index = np.searchsorted(edges, references, side="right")
    if np.any(index >= edges.size):
        raise ValueError(f"reference at {references[index >= edges.size][0]:g} has no output edge after it")
    delays = edges[index] - references
    late = delays >= period
    if np.any(late):
        raise ValueError(f"reference at {references[late][0]:g} has no output edge within a period")
    return delays


def segment_mean(references, delays, start, stop, minimum):
    """Mean delay of the references inside [start, stop); fails with fewer than minimum."""
    references = np.asarray(references, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if references.size != delays.size:
        raise ValueError(f"{references.size} references against {delays.size} delays")
    inside = (references >= start) & (references < stop)
    if np.count_nonzero(inside) < minimum:
        raise ValueError(f"{np.count_nonzero(inside)} edges in [{start:g}, {stop:g}), need {minimum}")
    return float(np.mean(delays[inside]))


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
    skip = SKIP_CYCLES * PERIOD
    lines = dict(SELECTIONS)
    for start, stop, selected in segments():
        for output, _ in SELECTIONS:
            count = toggles(time, vector(plot, f"v({output})"), vdd / 2, start + skip, stop)
            expected = 0 if selected is None else 2 * (SEGMENT_CYCLES - SKIP_CYCLES)
            if count != expected:
                raise ValueError(f"{output} crossed mid-supply {count} times in [{start:g}, {stop:g}), expected {expected}")
        if selected is None:
            continue

        # Identical paths delay their own phases alike, so a wrong phase on one output shows as a spacing.
        delays = {}
        for offset, (output, _) in zip((-1, 0, 1), SELECTIONS):
            phase = (lines[selected] + offset) % 8
            references = measure.crossings(time, vector(plot, f"v(ph{phase})"), vdd / 2, "rise")
            references = references[(references >= start + skip) & (references < stop)]
            outputs = measure.crossings(time, vector(plot, f"v({output})"), vdd / 2, "rise")
            delays[output] = float(np.mean(delays_after(references, outputs, PERIOD)))
        if path_spread(delays) > SPACING / 2:
            spread = ", ".join(f"{name} {value * 1e12:.1f} ps" for name, value in delays.items())
            raise ValueError(f"line {lines[selected]} delays its three phases unequally: {spread}")


def edge_moves(plot, vdd):
    time = vector(plot, "time")
    source = vector(plot, "v(sourcep)") - vector(plot, "v(sourcen)")
    phase = vector(plot, f"v(ph{PHASE})")
    spans = segments()
    outputs = [output for _, _, output in spans]
    minimum = SEGMENT_CYCLES - SKIP_CYCLES
    moves = {}
    for edge in ("rise", "fall"):
        references = measure.crossings(time, source, 0.0, edge)
        references = references[references < time[-1] - PERIOD]
        delays = delays_after(references, measure.crossings(time, phase, vdd / 2, edge), PERIOD)
        means = [
            segment_mean(references, delays, start + SKIP_CYCLES * PERIOD, stop, minimum)
            for start, stop, _ in spans
        ]
        print(f"taps: {edge} delay by segment (ps): " + " ".join(f"{mean * 1e12:.4f}" for mean in means), file=sys.stderr)
        for output, move in selection_moves(means, outputs).items():
            moves[f"{edge} on {output}"] = move
    return moves


def worst_moves(moves):
    """Largest move magnitude among the rising edges and among the falling ones."""
    worst = {}
    for edge in ("rise", "fall"):
        chosen = {name: abs(move) for name, move in moves.items() if name.split()[0] == edge}
        if not chosen:
            raise ValueError(f"no {edge} move")
        worst[edge] = measure.worst_of(chosen)[1]
    return worst


def main():
    _, vdd, _ = spice.corner()
    directory = spice.workdir("taps")
    header, netlist = spice.includes(directory, LEAVES)
    spice.run(deck(header, netlist, vdd), directory, "taps", ["taps.raw"])

    plot = read_tran(directory / "taps.raw")
    check_selection(plot, vdd)
    moves = edge_moves(plot, vdd)
    for name, move in moves.items():
        print(f"taps: {name} {move * 1e12:+.4f} ps", file=sys.stderr)
    worst = worst_moves(moves)
    print(f"move_rise_ps = {worst['rise'] * 1e12:.4f}")
    print(f"move_fall_ps = {worst['fall'] * 1e12:.4f}")
    print(f"move_ps = {max(worst.values()) * 1e12:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        sys.exit(1)
