#!/usr/bin/env python3
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from quasp import measure, spice  # noqa: E402
from quasp.raw import read_tran, vector  # noqa: E402

# CONTROL WINDOW
# Provisional, as fractions of vdd, until the window measured on the pump replaces it. Both ends keep
# a pump more than 0.5 V from either rail at 1.71 V, and the ring still oscillates at the top at ss, -40 C.
V_LOW = 0.33
V_HIGH = 0.55

# OPERATING POINT
LEAVES = ["qsp_delay", "qsp_bias", "qsp_phase_buffer"]
BANDS = range(8)
FIRST_BAND = 3
TRIM = 8
CONTROL_OHMS = 1e3
CODE_OHMS = 1e3
PHY_LOAD = 50e-15
TAP_LOAD = 10e-15

# TRANSIENT
# KLU and trtol=25, as in the loop deck, leave the step ceiling to set the step between edges.
SKIP_CYCLES = 1
COUNT_CYCLES = 3
STEPS_PER_CYCLE = 50
MIN_STEPS_PER_CYCLE = 40
START_TIME = 0.5e-9
MARGIN = 1.2
ATTEMPTS = 3
OPTIONS = ".options klu trtol=25"

# FREQUENCY GUESSES
# Each run's step and stop time come from a guess of its frequency. The first band is guessed by coarse
# pilot runs at 10 steps a cycle, which end early and are repeated longer only for a window end whose ring
# was slower than the pilot allowed. Every later band is guessed from its measured neighbour, scaled by the
# last measured band ratio. A run that came out too fast for its step or too slow for its stop time is
# repeated from its own measurement.
PILOT_SLOWEST = [600e6, 200e6, 60e6]
PILOT_FASTEST = 2.5e9
PILOT_STEPS_PER_CYCLE = 10
PILOT_EDGES = 3
BAND_RATIO = 1.12


def fail(message):
    print(f"vco: {message}", file=sys.stderr)
    sys.exit(1)


def window_ends(vdd):
    return [V_LOW * vdd, V_HIGH * vdd]


def window_points(vdd, count):
    """count control voltages evenly over the window, both ends included."""
    if count < 2:
        raise ValueError(f"{count} points cannot span the control window")
    return list(np.linspace(V_LOW * vdd, V_HIGH * vdd, count))


def timing(guess):
    """Stop time and step for a run whose frequency is known within the margin."""
    cycles = SKIP_CYCLES + COUNT_CYCLES + 1
    return START_TIME + MARGIN * cycles / guess, 1 / (STEPS_PER_CYCLE * guess)


def pilot_timing(attempt):
    """Stop time and step of a pilot run for a ring between this attempt's slowest and the last one's."""
    fastest = PILOT_SLOWEST[attempt - 1] if attempt else PILOT_FASTEST
    return START_TIME + PILOT_EDGES / PILOT_SLOWEST[attempt], 1 / (PILOT_STEPS_PER_CYCLE * fastest)


def deck(header, netlist, band, runs, vdd):
    """One deck for one band; runs holds (raw file, vctrl, stop, step)."""
    trims = ["trimhigh" if (TRIM >> k) & 1 else "trimlow" for k in range(4)]
    lines = [
        f"vco band {band}",
        f".include {header}",
        f".include {netlist}",
        spice.parents("qsp_ring"),
        "",
        "* SUPPLY AND INPUTS",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vcontrol control 0 {runs[0][1]:.6f}",
        f"rcontrol control vctrl {CONTROL_OHMS:g}",
    ]
    for k in range(3):
        level = vdd if (band >> k) & 1 else 0
        lines += [f"vband{k} bandsource{k} 0 {level}", f"rband{k} bandsource{k} band{k} {CODE_OHMS:g}"]
    lines += [f"rtrimhigh vdd trimhigh {CODE_OHMS:g}", f"rtrimlow vss trimlow {CODE_OHMS:g}"]
    lines += [
        "",
        "* RING",
        "xring vctrl vbp vbn vcp vtrim band0 band1 band2 r0p r0n r1p r1n r2p r2n r3p r3n vdd vss qsp_ring",
        "",
        "* PHASE BUFFERS AND LOADS",
    ]
    for k in range(8):
        stage = k % 4
        inputs = f"r{stage}p r{stage}n" if k < 4 else f"r{stage}n r{stage}p"
        lines.append(f"xbuffer{k} {inputs} ph{k} {' '.join(trims)} vbn vtrim vdd vss qsp_phase_buffer")
        lines.append(f"cload{k} ph{k} vss {PHY_LOAD + TAP_LOAD:g}")
    lines += [
        "",
        "* START",
        "* One stage starts unbalanced so the ring leaves its metastable point at once.",
        f".ic v(r0p)={vdd} v(r0n)={0.6 * vdd:.4f}",
        "",
        OPTIONS,
        ".control",
        "set filetype=binary",
        "save ph0",
    ]
    for raw, point, stop, step in runs:
        lines += [
            f"alter vcontrol dc={point:.6f}",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"write {raw} v(ph0)",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def rising_edges(path, vdd):
    plot = read_tran(path)
    return measure.crossings(vector(plot, "time"), vector(plot, "v(ph0)"), vdd / 2, "rise")


def pilot(header, netlist, directory, points, vdd):
    """Rough frequencies of the first band at the window ends."""
    found = [None] * len(points)
    for attempt in range(len(PILOT_SLOWEST)):
        pending = [index for index in range(len(points)) if found[index] is None]
        if not pending:
            break
        stop, step = pilot_timing(attempt)
        runs = [(f"pilot_{index}.raw", points[index], stop, step) for index in pending]
        spice.run(deck(header, netlist, FIRST_BAND, runs, vdd), directory, f"vco_pilot_{attempt}",
                  [raw for raw, *_ in runs])
        for index, (raw, *_) in zip(pending, runs):
            edges = rising_edges(directory / raw, vdd)
            if edges.size >= PILOT_EDGES:
                found[index] = measure.mean_frequency(edges)
    missing = [f"{points[index]:.3f} V" for index in range(len(points)) if found[index] is None]
    if missing:
        raise ValueError(f"band {FIRST_BAND} at {', '.join(missing)} gave fewer than {PILOT_EDGES} edges "
                         f"in {stop * 1e9:.1f} ns: the ring is slower than {PILOT_SLOWEST[-1] / 1e6:.0f} MHz "
                         "or has stopped")
    return found


def measure_band(header, netlist, directory, band, points, guesses, vdd):
    """Frequencies of one band at the given control voltages, every run in one ngspice process."""
    values = [None] * len(points)
    needed = SKIP_CYCLES + COUNT_CYCLES + 1
    for attempt in range(ATTEMPTS):
        pending = [index for index in range(len(points)) if values[index] is None]
        if not pending:
            break
        runs = [(f"band{band}_{index}.raw", points[index], *timing(guesses[index])) for index in pending]
        spice.run(deck(header, netlist, band, runs, vdd), directory, f"vco_band{band}_{attempt}",
                  [raw for raw, *_ in runs])
        for index, (raw, point, stop, step) in zip(pending, runs):
            edges = rising_edges(directory / raw, vdd)
            value = measure.mean_frequency(edges[SKIP_CYCLES:needed]) if edges.size >= needed else None
            if value is not None and 1 / (step * value) >= MIN_STEPS_PER_CYCLE:
                values[index] = value
                continue
            if attempt == ATTEMPTS - 1:
                found = "none" if value is None else f"{value / 1e6:.0f} MHz"
                raise ValueError(f"band {band} at {point:.3f} V: guess {guesses[index] / 1e6:.0f} MHz, "
                                 f"measured {found} from {edges.size} edges")
            # A run cut short gives its frequency from few edges, so the next one is made longer still.
            if value is None:
                value = measure.mean_frequency(edges[1:]) / MARGIN if edges.size >= 3 else guesses[index] / 3
            guesses[index] = value
    return values


def next_guesses(table, band, step):
    """Guesses for band from its measured neighbour, scaled by the neighbours' own ratio where known."""
    near, far = table[band - step], table.get(band - 2 * step)
    if far is None:
        ratios = [BAND_RATIO ** step] * len(near)
    else:
        ratios = [a / b for a, b in zip(near, far)]
    return [value * ratio for value, ratio in zip(near, ratios)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--curve-points", type=int, metavar="N",
                        help="sweep N control voltages a band over the window and write curves.txt, for the plot")
    options = parser.parse_args()

    name, vdd, temp = spice.corner()
    ends = window_ends(vdd)
    try:
        points = ends if options.curve_points is None else window_points(vdd, options.curve_points)
    except ValueError as error:
        fail(error)
    directory = spice.workdir("vco")
    header, netlist = spice.includes(directory, LEAVES)
    (directory / "curves.txt").unlink(missing_ok=True)

    # SWEEP
    # The bands run one after the other in one chain, out from the first band both ways.
    table = {}
    try:
        # The pilot runs at the window ends only, and the points between take their guesses on the line.
        guesses = list(np.interp(points, ends, pilot(header, netlist, directory, ends, vdd)))
        table[FIRST_BAND] = measure_band(header, netlist, directory, FIRST_BAND, points, guesses, vdd)
        for step, bands in ((1, range(FIRST_BAND + 1, 8)), (-1, range(FIRST_BAND - 1, -1, -1))):
            for band in bands:
                guesses = next_guesses(table, band, step)
                table[band] = measure_band(header, netlist, directory, band, points, guesses, vdd)
    except (spice.SimulationError, ValueError) as error:
        fail(error)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for band in BANDS:
        print(f"{name} {temp:g} C band {band}: "
              + " ".join(f"{point:.3f} V {value / 1e6:.1f} MHz" for point, value in zip(points, table[band])),
              file=sys.stderr)
    print(f"vco: ngspice CPU {cpu.ru_utime + cpu.ru_stime:.1f} s", file=sys.stderr)
    if options.curve_points is not None:
        rows = [(band, point, value / 1e6) for band in BANDS for point, value in zip(points, table[band])]
        np.savetxt(directory / "curves.txt", rows, fmt=["%d", "%.6f", "%.3f"],
                   header=f"{name} {temp:g} C\nband vctrl_v frequency_mhz")

    # FIGURES
    lowest = [min(table[band]) / 1e6 for band in BANDS]
    highest = [max(table[band]) / 1e6 for band in BANDS]
    overlaps = [100 * (highest[band] - lowest[band + 1]) / lowest[band + 1] for band in list(BANDS)[:-1]]
    print(f"f_low_mhz = {lowest[0]:.2f}")
    print(f"f_high_mhz = {highest[-1]:.2f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    for band in BANDS:
        low_end, high_end = table[band][0], table[band][-1]
        gain = (high_end - low_end) / (points[-1] - points[0]) / 1e6
        print(f"gain_b{band}_mhz_per_v = {gain:.1f}")


if __name__ == "__main__":
    main()
